# kf_bias

kf_bias contains the analog supply header, a self-biased beta multiplier with its start-up, and the PMOS copies that source the bias currents of the channel. Every part except the header driver runs from vdda, so the whole block draws only leakage in power-down.

## Ports

| port | direction | use |
|---|---|---|
| vdd | supply | always-on supply, header source and header driver |
| pwr_on | input | 1 turns the header on (dvdd level from kf_ctrl) |
| vdda | output | analog supply behind the header, decoupled inside the block |
| ibias_ota | output | 20 uA at typical into the NMOS diode of kf_ota |
| ibias_cmph | output | 10 uA at typical into the NMOS diode of the cmp_hi comparator |
| ibias_cmpl | output | 10 uA at typical into the NMOS diode of the cmp_lo comparator |
| vss | supply | ground |

## Header

The header is an sg13_lv_pmos of 440/0.2 um in four fingers, with its n-well on vdd. Its driver is an inverter on vdd whose pull-down is two NMOS of 1/0.13 um in series, because that pull-down is off across vdd in power-down. Four NMOS gate capacitors of 20/10 um put about 10 pF on vdda. vdda reaches 90% of vdd about 5 ns after pwr_on rises.

## Core and start-up

The beta multiplier has an NMOS diode of 10/1 um against four repeated copies of it (K = 4) with an rppd resistor of 1/26 um in their common source, and a PMOS mirror of 10/2 um units. It runs near weak inversion, so its current follows absolute temperature over the resistor, from 0.67 times the typical value at the slow corner to 1.48 times at the fast corner. Each of its two branches carries one output unit (about 10 uA at typical), so the block draws about 20 uA of its own besides the 40 uA that it delivers.

The start-up node sy is cleared by a minimum NMOS while the header is off and held low by a 4/4 um gate capacitor while vdda rises. While sy is low a PMOS (1/0.5 um) drives current from vdda into the NMOS diode. Once the core runs, a 2/2 um copy of the core current charges sy to vdda, the injecting PMOS turns off, and the charging copy then carries no current because its drain sits at its source. The start-up therefore draws no current in operation and none in power-down, and it works the same whether pwr_on is raised after the supply or is already high while the supply ramps.

## Results

Schematic, startup testbench (signoff sim, one run at each corner). The testbench loads kf_bias with two kf_comparator instances and the bias diode and mirror transistors of kf_ota, ramps vdd from 0 V over 100 us with pwr_on low, and then raises pwr_on through 50 Ohm with a 100 ps edge. A second copy has pwr_on high during the ramp. The full-load figures include an extra 0.3 mA drawn from vdda by the testbench.

| figure | slow | typical | fast |
|---|---|---|---|
| start_us (time to 5% of the final ibias_ota) | 0.094 | 0.090 | 0.082 |
| start_ramp_ok (copy enabled during the ramp) | 1 | 1 | 1 |
| ibias_ota_ua | 13.2 | 19.8 | 29.2 |
| ibias_cmp_ua | 6.63 | 9.92 | 14.7 |
| header_drop_mv at header_ma | 18.9 at 0.76 | 17.1 at 1.05 | 18.7 at 1.53 |
| idd_pd_na (vdd, power-down) | 0.17 | 0.50 | 9.2 |
| clamp_mv (comparator outputs in power-down) | 28 | 0.4 | 0.01 |

At the slow corner the drop scales to about 20 mV at 0.8 mA, which is the limit. The power-down current at the fast corner is the header and driver line of the budget (10 nA).
