# kf_comparator

kf_comparator is a clocked comparator on vdda. A static NMOS preamplifier drives a StrongARM latch that resets while clk is high and evaluates on the falling edge, and an SR latch holds each result until the next decision. out is 1 when inp is above inn, with a full vdda swing. Two instances form the window of the integrator (cmp_hi with inn on vthh, cmp_lo with inp on vthl).

## Ports

| port | direction | use |
|---|---|---|
| inp, inn | input | 0.5 V to 0.9 V |
| clk | input | clk_o from kf_io, dvdd level |
| ibias | input | 10 uA at typical from kf_bias, into a 10/1 um NMOS diode |
| out | output | decision at vdda level, to kf_io |
| vdda, vss | supply | analog supply behind the header |

## Circuit

The preamplifier is an NMOS pair of 16/0.25 um with a 40 uA tail (four copies of the bias diode) and rppd loads of 0.5/35 um. The pair works in weak inversion, which keeps its tail in saturation down to inputs of 0.5 V. The loads hold the outputs about 0.3 V below vdda, which suits the NMOS inputs of the latch, and the gain is about 6 at typical. The preamplifier also keeps most of the kickback of the latch away from inp and inn.

An inverter on vdda turns clk into the latch clock, so the StrongARM tail conducts while clk is low. Its outputs drive two equal inverters, which set and reset a NOR latch. The StrongARM outputs see the same load whatever the latch holds, to avoid an offset that follows the previous decision. A two-stage buffer drives out.

## Results

Schematic, cmp testbench (signoff sim, one run at each corner). The comparator takes its ibias and vdda from a kf_bias instance and its clock from kf_io, whose clock input is driven through 50 Ohm with 100 ps edges and whose clk_o carries 100 fF for the other clock loads. inn is a reference through 50 Ohm. inp is a 2 pF node fed through 500 Ohm. Delays are the worst of four decisions of each sign, at inn = 0.55 V and at 0.85 V, from the falling edge of clk_o to out crossing half of vdda. The offset is the mean of the trip points of a rising and a falling ramp of 0.05 mV per decision at 0.55 V, without mismatch. Kickback is the largest deviation of each input from its source during the ramps. cmp_ua is the current into the vdda pin, without the 10 uA of ibias.

| figure | slow | typical | fast |
|---|---|---|---|
| cmp_delay_ps (10 mV) | 730 | 453 | 328 |
| cmp_delay_1mv_ps (1 mV) | 930 | 513 | 367 |
| cmp_offset_mv | -0.10 | -0.15 | -0.17 |
| cmp_hysteresis_mv | 0.06 | 0.06 | 0.11 |
| cmp_kick_mv (inp) | 0.71 | 0.88 | 1.05 |
| cmp_kick_inn_mv | 1.60 | 2.43 | 3.02 |
| cmp_ua | 29.1 | 45.7 | 70.2 |

The ramp moves 0.05 mV per decision, so offset and hysteresis are known to about that step. The current and speed follow the bias, which is 0.67 times its typical value at the slow corner and 1.48 times at the fast corner. inn has no capacitance of its own in this testbench, so its kickback is the whole spike across the 50 Ohm source.

One further run at the slow corner, outside signoff, moved the two input levels outward to 0.50 V and 0.90 V and gave 737 ps at 10 mV and 938 ps at 1 mV.

The figures above are without mismatch. The input pair alone gives a sigma of about 2.8 mV from the kit's threshold mismatch, which moves the window thresholds by a few mV and is of no consequence to the 300 mV window. Two runs of the same testbench at typical with the kit's mismatch models (seeds 2 and 3) gave an offset of -0.9 mV and one outside the ramp. The ramp spans 3 mV either side of inn, so a sample outside it prints an offset of 450 mV, and the 1 mV delay of a sample whose offset exceeds 1 mV fails by design.
