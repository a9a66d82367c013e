# Packet asymmetry at the fast corner

The asym deck gave 0.069% at typical, -0.061% at slow and 0.689% at fast on commit c0ce531, and the fast mismatch run reached 1.198% in sample 6 of 10, which misses the 1% row. A run of the same deck at fast with the comparator clock held high, so that neither comparator decides or resets, gave 0.372% with an OTA offset of 0.85 mV. The offset accounts for about 0.21% (2 Vos/Vstep), and the clocked comparators added about 0.32%.

## Cause

The StrongARM latch resets on the rising edge, which is the edge on which the top plates leave the summing node. On reset the latch input devices lose their channel and their drains and common source rise to vdda and about 0.6 V, and the released gate charge lifted both preamplifier outputs by about 0.26 V (typical). The wide input pair carried that step into inp and inn through its gate-drain capacitance, so vout moved while the packet charge was being frozen. The evaluation on the falling edge gave a step of the opposite sign.

## Fix

An isolating stage now sits between the preamplifier and the latch, and two clocked dummy devices on the latch inputs take up the gate charge that the input devices release (see comparator-design.md). The preamplifier outputs move by about 30 mV at reset instead of 0.26 V.

The cmp testbench now takes the kickback on the integrator output as it is in the channel, a 2 pF node fed through 500 Ohm, on inp of one comparator (cmp_hi) and on inn of a second (cmp_lo), and only while clk_o is high, after the rising edge. cmp_kick_fall_mv is the same figure while clk_o is low.

| figure | corner | before (2ed42c7) | after (5104ab3) |
|---|---|---|---|
| cmp_kick_mv | slow | 0.703 | 0.055 |
| cmp_kick_mv | typical | 0.882 | 0.059 |
| cmp_kick_mv | fast | 1.048 | 0.066 |
| cmp_kick_fall_mv | slow | 0.589 | 0.072 |
| cmp_kick_fall_mv | typical | 0.725 | 0.076 |
| cmp_kick_fall_mv | fast | 0.812 | 0.078 |

cmp_kick_inn_mv equals cmp_kick_mv at every corner, because the two comparators are mirror images. The before column is the earlier comparator in the new testbench.

## Asymmetry after the fix

Asym deck at fast on commit 5104ab3, nominal models:

| case | asymmetry_pct | vos_mv |
|---|---|---|
| clock running (signoff sim) | 0.227 | 0.99 |
| clock held high | 0.370 | 0.84 |
| clock running, comparators on a separate ideal supply | 0.367 | 0.86 |
| clock running, comparator inputs off vout | 0.149 | 0.97 |

The last two cases are experiments on a copy of the deck and are not part of the design. With the comparators on their own supply, the clocked comparators change the asymmetry by less than 0.01%, so the kickback through the inputs is no longer seen. The remaining difference of -0.14% between clock running and clock held comes through vdda, which the comparators share with kf_ota and the bias core. Each clock edge moves vdda by about 6 mV (1.302 V to 1.308 V), and vout follows by about 4 mV peak to peak between packets. A further 10 pF on vdda moved the figure only to 0.282%. This path was also present before the fix and was part of the 0.32%.

Fast mismatch run on commit 5104ab3 (asym deck, 10 fixed-seed samples):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| asymmetry_pct | 0.019 | 0.598 | 0.297 | 0.035 | 0.220 | 1.024 | 0.328 | 0.551 | 0.169 | -0.287 |
| vos_mv | 0.34 | 1.69 | 0.83 | 0.04 | 0.60 | 2.08 | 0.84 | 2.41 | 1.10 | -1.07 |

Sample 6 still misses the 1% row. Its OTA offset is 2.08 mV, and the same sample with the clock held high gives 0.958%, so the miss is the OTA offset. Note that the comparator now has more devices, so the draws of a sample can differ from those of the same sample before the fix.

The row stays in signoff/pending until the OTA offset and the supply coupling are reduced.
