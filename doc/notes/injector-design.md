# kf_injector

kf_injector holds the binary Cinj array of seven Cu = 62.5 fF cap_cmim units (6.402 x 6.402 um), one for bit 0, two for bit 1 and four for bit 2, with two dummy units. Each bit has its own top plate and its own pair of PMOS top-plate switches, one to the summing node and one to vcm, with n-wells on vdd. The bottom plate of each bit is switched by a PMOS to vrefp and an NMOS to vrefn. Every switch is scaled with the number of units, so each bit settles with the same time constant.

| port | use |
|---|---|
| sum | summing node (iin) |
| vcm, vrefp, vrefn | references, decoupled on chip |
| dump | 1 puts the selected top plates on sum |
| sign | 1 precharges the bottom plates on vrefp (up packet) |
| csel0, csel1, csel2 | code, 1, 2 and 4 units |
| pwr_on | 0 closes every top-plate switch and opens every bottom-plate switch |
| vdd, vss | always-on supply of the switch drivers |

## Packet sequence

A bit that is not selected keeps its top plate on vcm and its bottom plate on vrefn, so it adds nothing to the summing node. For a selected bit the local non-overlap generator on vdd orders the switches as follows:

| edge | order |
|---|---|
| dump rises | top plate leaves vcm, top plate joins sum, bottom plate steps |
| dump falls | top plate leaves sum, top plate joins vcm, bottom plate steps back |

The top-plate phases come from a cross-coupled NOR pair with a weak pull-up in each feedback path, which sets a gap of a few hundred ps. The bottom plates follow a set-reset latch that is set by the sum phase and reset by the vcm phase, so they move two gate delays after the top plate has reached its new node. The bottom level is sign XOR the latched dump, so one array and one reference step serve both signs and only the precharge level sets the sign.

Each top-plate switch has half-size dummies driven in antiphase. The top-side dummy of the sum switch is 0.73 um a unit instead of 0.75 um, which nulls the net top-plate switch charge at the typical corner (see injector-switch-charge.md).

## Power-down

With pwr_on low the top-plate switches of every bit close, so the summing node and any coil current go to vcm, and both bottom-plate switches of every bit open. The XOR output is held high, so that every NMOS that is off across vdd is either of minimum width or stacked.

## Reference decoupling

vrefp and vrefn each carry about 3.8 pF of cap_cmim (50 x 50 um) and vcm about 1.9 pF (36 x 36 um). A code-7 packet takes 350 fC, which moves vrefn by about 90 mV for a fraction of a ns before the 50 Ohm feed restores it, well inside the 10 ns dump.

## Figures

Packet charge from benches/qc.sp, schematic, with kf_bias, against 50 fC times the code scaled by the measured Cu (62.50 fF typical, 68.64 fF slow, 56.37 fF fast):

| code | slow up | slow down | typical up | typical down | fast up | fast down |
|---|---|---|---|---|---|---|
| 1 | -0.39% | -0.44% | -0.22% | -0.36% | +0.13% | -0.69% |
| 2 | -0.42% | -0.47% | -0.24% | -0.37% | +0.07% | -0.64% |
| 4 | -0.50% | -0.54% | -0.20% | -0.44% | -0.03% | -0.55% |
| 7 | -0.67% | -0.67% | -0.23% | -0.46% | -0.10% | -0.48% |

The negative error of about 0.2% to 0.7% is mostly the finite OTA gain (see ota-gain.md).
