# Whole-channel transient and the replica charge

With the final injector and comparator, chan stopped at 2.25 us (slow) and 2.98 us (typical) with 'timestep too small' at the vcm reference node, in the middle of the up strobes. Taking out the 1 Ohm source resistance in front of the reference decoupling only moved the stop to 2.46 us. The chan and rate40 decks now use method=gear at the default reltol, which ran through at the slow corner.

The same gear run gave a replica Qc 3% to 6% low at the slow corner and a rate error of -4.6% on both signs. The replica packet was measured with meas integ over the saved time points of the bench source current. At a 0.5 ns step limit those points do not resolve the packet's current spike, and a separate run of the replica alone gave 53.9 fC where a 0.05 ns step gave 54.9 fC. The replica's source current, and the current of the replica Cint, now charge 1 pF through a current-controlled current source, so the simulator integrates the charge itself. That gave 54.97 fC at a 0.5 ns step.
