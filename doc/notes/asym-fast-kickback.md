# Packet asymmetry at the fast corner

The asym deck gives 0.069% at typical, -0.061% at slow and 0.689% at fast, and the fast mismatch run reaches 1.198% in sample 6 of 10, which misses the 1% row. A run of the same deck at fast with the comparator clock held high, so that neither comparator decides or resets, gave 0.372% with an OTA offset of 0.85 mV. The offset accounts for about 0.21% (2 Vos/Vstep), and the clocked comparators add about 0.32%. Their StrongARM latches reset on the rising edge, which is the edge on which the top plates leave the summing node, so the reset kickback through vout and Cint lands while the packet charge is being frozen. It is strongest at the fast corner.

Not fixed yet. The candidates are a reset of the latch away from the rising edge, an isolating stage between vout and the preamplifier, and a smaller OTA offset. The row stays in signoff/pending with its best figure.
