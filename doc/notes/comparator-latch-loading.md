# Comparator threshold moved by the SR latch

In the first cut of kf_comparator the StrongARM outputs drove a NAND SR latch directly. At typical the comparator decided correctly at 10 mV of overdrive but gave 0 for both signs at 1 mV, and a slow ramp of inp from 3 mV below inn to 3 mV above never tripped it, although the preamplifier output already showed about 11 mV of the right sign.

The cause is the gate capacitance of the NAND inputs, which depends on the latch state. With q low, the NMOS and PMOS on the set side see an inverted channel and a Miller swing that the reset side does not, so one StrongARM output carries more charge than the other. The latch then resolves toward the lighter side unless the input beats an offset of more than 10 mV at its own input, which is about 3 mV at the comparator input.

Each StrongARM output now drives one small inverter (1/0.5 um), and the inverters drive a NOR SR latch. Both StrongARM outputs are high in reset, so both inverters sit in the same state whatever the latch holds, and the load on the two sides is equal. The cmp testbench at typical then gave an offset of -0.12 mV and a hysteresis of 0.11 mV, both within the 0.05 mV step of its ramp.
