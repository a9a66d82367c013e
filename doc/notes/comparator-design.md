# kf_comparator

kf_comparator is a clocked comparator on vdda. A static NMOS preamplifier and an isolating stage drive a StrongARM latch that resets while clk is high and evaluates on the falling edge, and an SR latch holds each result until the next decision. out is 1 when inp is above inn, with a full vdda swing. Two instances form the window of the integrator (cmp_hi with inn on vthh, cmp_lo with inp on vthl).

## Ports

| port | direction | use |
|---|---|---|
| inp, inn | input | 0.5 V to 0.9 V |
| clk | input | clk_o from kf_io, dvdd level |
| ibias | input | 10 uA at typical from kf_bias, into a 10/1 um NMOS diode |
| out | output | decision at vdda level, to kf_io |
| vdda, vss | supply | analog supply behind the header |

## Circuit

The preamplifier is an NMOS pair of 16/0.25 um with a 40 uA tail (four copies of the bias diode) and rppd loads of 0.5/35 um. The pair works in weak inversion, which keeps its tail in saturation down to inputs of 0.5 V. The loads hold the outputs (pre_p, pre_n) about 0.3 V below vdda, and the gain is about 6 at typical.

The isolating stage is a second NMOS pair of 4/0.25 um with a 20 uA tail (two copies of the bias diode) and rppd loads of 0.5/70 um, which drop the same 0.33 V. Its input common mode is that of pre_p and pre_n whatever the comparator inputs are, so it has the same headroom at inputs of 0.55 V and 0.85 V. Its outputs (amp_p, amp_n) drive the latch. The stage is there for the kickback. The latch inputs swing by about 0.35 V when the latch resets, and the wide input pair would carry the swing of pre_p and pre_n into inp and inn through its gate-drain capacitance. The small gate-drain capacitance of the isolating pair leaves pre_p and pre_n nearly still.

Two dummy NMOS of 2/0.13 um sit on amp_p and amp_n with source and drain on the latch clock. They are on while the latch resets and off while it evaluates, which is the opposite of the latch input devices, so they take up the gate charge that those devices release on the rising edge and give it back on the falling edge. At half the input width they cancel best over the corners. They load both sides equally, so they add no offset.

An inverter on vdda turns clk into the latch clock, so the StrongARM tail conducts while clk is low. Its outputs drive two equal inverters, which set and reset a NOR latch. The StrongARM outputs see the same load whatever the latch holds, to avoid an offset that follows the previous decision. A two-stage buffer drives out.

## Results

Schematic, cmp testbench on commit 5104ab3 (signoff sim, one run at each corner and crossing). The comparator takes its ibias and vdda from a kf_bias instance and its clock from kf_io, whose clock input is driven through 50 Ohm with 100 ps edges and whose clk_o carries 100 fF for the clock pins of kf_ctrl and the wire. inn is a reference through 50 Ohm. inp stands for the integrator output, a 2 pF node fed through 500 Ohm. A second comparator, wired as cmp_lo, has the same reference on inp and its own 2 pF node on inn. Delays are the worst of four decisions of each sign, at inn = 0.55 V and at 0.85 V, from the falling edge of clk_o to out crossing half of vdda. The offset is the mean of the trip points of a rising and a falling ramp of 0.05 mV per decision at 0.55 V, without mismatch. Kickback is the largest deviation of the integrator node from its source during the ramps, while clk_o is high (cmp_kick_mv on inp, cmp_kick_inn_mv on inn of the second comparator) and while clk_o is low (cmp_kick_fall_mv). cmp_ua is the current into the vdda pin of the first comparator, without the 10 uA of ibias.

| figure | slow | typical | fast | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -20 C |
|---|---|---|---|---|---|---|
| cmp_delay_ps (10 mV) | 660 | 400 | 282 | 670 | 434 | 260 |
| cmp_delay_1mv_ps (1 mV) | 777 | 449 | 313 | 775 | 494 | 287 |
| cmp_offset_mv | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| cmp_hysteresis_mv | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.05 |
| cmp_kick_mv | 0.055 | 0.059 | 0.066 | 0.049 | 0.061 | 0.077 |
| cmp_kick_inn_mv | 0.055 | 0.059 | 0.066 | 0.049 | 0.061 | 0.077 |
| cmp_kick_fall_mv | 0.072 | 0.076 | 0.078 | 0.059 | 0.069 | 0.094 |
| cmp_ua | 43.6 | 68.3 | 103.8 | 63.2 | 90.6 | 75.2 |

The ramp moves 0.05 mV per decision, so offset and hysteresis are known to about that step. The current and speed follow the bias, which is 0.67 times its typical value at the slow corner and 1.48 times at the fast corner. The earlier comparator without the isolating stage gave a kickback of 0.70 mV, 0.88 mV and 1.05 mV at slow, typical and fast in the same testbench (commit 2ed42c7, see asym-fast-kickback.md).

One further run at the slow corner, outside signoff, with both comparators, inputs at 0.50 V and 0.90 V and 1 mV of overdrive, decided every time. The preamplifier tail then keeps 0.11 V and the isolating tail 0.33 V.

The figures above are without mismatch. The input pair alone gives a sigma of about 2.8 mV from the kit's threshold mismatch, and the isolating pair adds about 0.9 mV referred to the input, which moves the window thresholds by a few mV and is of no consequence to the 300 mV window. Two runs of the earlier testbench and comparator at typical with the kit's mismatch models (seeds 2 and 3) gave an offset of -0.9 mV and one outside the ramp. The ramp spans 3 mV either side of inn, so a sample outside it prints an offset of 450 mV, and the 1 mV delay of a sample whose offset exceeds 1 mV fails by design.
