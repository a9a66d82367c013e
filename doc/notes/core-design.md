# kf_core

kf_core is the integrator of the channel. It contains kf_ota, Cint (a 2 pF cap_cmim of 36.46 x 36.46 um between iin and vout, bottom plate on vout), the integrator reset switch and kf_injector with its output on iin. The OTA output is a port of its own (vo), and the channel joins it to vout, so that a testbench can break the loop between the two.

| port | use |
|---|---|
| iin | summing node |
| vo | OTA output |
| vout | integrator output, Cint bottom plate, reset switch, comparator inputs |
| vcm, vrefp, vrefn | references |
| dump, sign, csel0, csel1, csel2 | packet controls, see kf_injector |
| int_rst | 1 joins vout to iin through the reset switch |
| pwr_on | 0 powers the core down and opens the reset switch |
| ibias | OTA bias from kf_bias |
| vdda | OTA supply |
| vdd | always-on supply of the switch drivers and of the wells of the switches |
| vss | ground |

## Reset switch

The reset switch is a 1.2/1 um PMOS with a 0.3/1 um NMOS beside it, about 20 kOhm, driven from vdd and closed only while int_rst and pwr_on are both high. Its resistance is deliberate (see core-reset-loop.md). Both the switch and its drivers keep every NMOS that is off across vdd in power-down either stacked or narrow.

## Testbenches

| testbench | what it does | figures |
|---|---|---|
| benches/pm.sp | three cores (code-1 dump, precharge, reset), each broken between vo and vout by a voltage and a current injection (Middlebrook), with a coil servo holding vout at 0.7 V | phase_margin_deg, reset_margin_deg, vout_op, ugf_mhz, ota_gain_db |
| benches/asym.sp | one up and one down packet at code 1 with no coil EMF, after a reset that gives the offset (read on iin, since the resistive reset switch drops the comparator kickback current) | asymmetry_pct, vos_mv, ota_ua |
| benches/qc.sp | codes 1, 2, 4 and 7 of both signs, with replica Cu and Cint on a ramp for this corner's cap_cmim | qc_cN_up_pct, qc_cN_dn_pct, cu_ff, cint_pf |

phase_margin_deg is the lower of the dump and precharge loops, and the pm deck prints no margin when the servo leaves vout outside 0.5 V to 0.9 V. Every control is driven through sg13g2_buf_2 on dvdd from sources with 50 Ohm and 100 ps edges. The OTA is biased by kf_bias, and vout drives the two kf_comparator instances of the window, biased from the same kf_bias. In asym and qc the comparators are clocked at 100 MHz through 50 Ohm, rising every 10 ns, and vout is read 1 ns before a rising edge, when the kickback of the falling edge has settled. In pm the clock is held high.

A swap of csel1 and csel2 at the injector reads +99% at code 2 and -50% at code 4 in the qc deck (typical corner), and leaves codes 1 and 7 unchanged.

## Figures

Schematic, one run a corner, with kf_bias:

| figure | slow | typical | fast |
|---|---|---|---|
| phase_margin_deg | 67.9 | 65.4 | 63.3 |
| reset_margin_deg | 67.0 | 64.3 | 61.6 |
| ugf_mhz | 68.3 | 80.3 | 88.6 |
| asymmetry_pct | -0.01 | 0.13 | 0.76 |
| vos_mv | -0.01 | 0.42 | 0.98 |
| ota_ua | 333 | 492 | 714 |

The ten-sample mismatch run of asym at the typical corner gave asymmetry_pct from -0.29 to +0.74.

## Comparator kickback

The comparators decide on the falling clock edge, 5 ns into the dump, and their kickback moves vout and, through Cint, the summing node. What is left of it when the top plates open is the same for both signs, so it adds to the asymmetry. At the fast corner the asymmetry rose from 0.39% with a 40 fF load in place of the comparators to 0.76% with them, and at the other corners it changed by about 0.1%.
