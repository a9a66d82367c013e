# kf_io

kf_io buffers the digital pins of the channel on dvdd and brings the comparator outputs from vdda into the dvdd domain. It is built from hand-written inverters. Every path is two inverters, so no signal is inverted. The en, dn and rdy paths are copies of the clk and up paths and were not simulated on their own.

## Ports

| port | direction | use |
|---|---|---|
| en, clk | input | pins, driven through 50 Ohm |
| up_i, dn_i, rdy_i | input | strobes from kf_ctrl |
| cmp_hi_a, cmp_lo_a | input | comparator outputs at vdda level |
| pwr_on | input | from kf_ctrl, enables the comparator outputs |
| en_o, clk_o | output | to kf_ctrl, and clk_o also to both comparators |
| up, dn, rdy | output | pins, 200 fF load |
| cmp_hi, cmp_lo | output | comparator results at dvdd level, to kf_ctrl |
| dvdd, dvss | supply | digital supply |

## Paths

The clock path ends in a 4/6 um inverter that drives clk_o into about 150 fF (the clock pins of kf_ctrl, both comparators and the wire, whose estimate is placed in kf_channel). The pin drivers end in 4/9 um inverters. The comparator buffers use a 0.5/0.75 um first stage, which is all that the comparator output must drive. Their inputs swing to vdda, which tracks dvdd within 0.1 V, so a high input leaves the input PMOS off or barely on.

While pwr_on is low, a 0.5/0.13 um NMOS on each of cmp_hi_a and cmp_lo_a holds the node at dvss, because the comparators are unpowered then and the buffer inputs would float. The clamps are off while pwr_on is high.

## Results

Schematic, cmp testbench (signoff sim, one run at each corner), up driven through 50 Ohm with 100 ps edges into 200 fF. The clamp figure is from the startup testbench, as the highest level on the comparator outputs while vdd ramps and pwr_on is low.

| figure | slow | typical | fast |
|---|---|---|---|
| io_rise_ps (10% to 90% on up) | 246 | 171 | 127 |
| io_fall_ps (90% to 10% on up) | 251 | 172 | 140 |
| clamp_mv | 28 | 0.4 | 0.01 |
