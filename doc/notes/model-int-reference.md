# Reference packet of model_int

The packet-gain table is normalised to a packet with no predecessor in 1 us. The first cut of model_int set the sign of each such packet 8 ns before its dump, as the other decks do. A change of sign moves the bottom plates in the precharge period as the end of a packet does, so the reference itself came 8 ns after a disturbance of its top plate. With the design as drawn this was hidden, but with a vcm switch of bit 0 2.4 um long the gains read about 1.47 and the sweep found 2,226 up strobes against the 2,500 it needs, so the model bench failed instead of reading a nonlinearity.

Fix: the sign of each reference packet is set 300 ns or more before it (from the start for the down packet, at 1.2 us for the up packet at 2.1 us). With the same slip the gains then read 0.996 at 50 ns and 0.280 at 20 ns at slow, and nonlinearity_pct 22.7% (doc/runs.rst).

A split of the deck by sign, with the up packets in a deck of their own starting from the reset, was tried to shorten the model bench. Its four up packets walked vout from 0.78 V to 0.88 V, above vthh, so the high comparator changed state between the reference and the later packets, and the gains at 100 ns to 500 ns read 7e-4 low at slow, which moved nonlinearity_pct at slow from 0.044% to 0.451%. The deck is split instead into its single packets (model_int.sp) and its groups (model_int_groups.sp), both of which keep vout between 0.63 V and 0.80 V, and their gains agree with the single 5 us deck to 5e-5 at slow.
