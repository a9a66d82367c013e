# kf_core layout

The core (kf_ota, Cint, the reset switch and kf_injector) is drawn by layout/kf_core.py with klayout.db and the kit's PCells. `make layout` writes build/gds/kf_core.gds with the top cell kf_core. The script reads the transistor sizes and nets from cells/kf_core.spice, cells/kf_injector.spice and cells/kf_ota.spice, and places them by a plan written for this core. The picture is doc/plots/kf_core_layout.png, drawn by scripts/plot_layout.py (`make doc/plots/kf_core_layout.png`).

![kf_core layout](../plots/kf_core_layout.png)

## Floorplan

The block has three columns. The transistor rows are stacked in the middle with the Cinj array on top of them. The plate capacitors are stacked on the left, and c_comp sits right of the OTA's second stage.

| column | contents, bottom to top |
|---|---|
| left | vcm decoupling (36 um), Cint (36.46 um), vrefn and vrefp decoupling (50 um each) |
| between left and middle | Metal4 trunks of vss, vdd, vdda (1 um wide), vcm, vrefn and vrefp |
| middle | OTA rows, switch row, gate rows, Cinj array |
| right | c_comp with the trunks of first and zero, beside ota_out and ota_load, and the three TopMetal2 lines of the Cinj top plates over a vss TopMetal1 plane, with a second vss trunk, beside the gate rows |

Every row is drawn in its own cell above a routing channel. Each terminal (each source or drain stripe, and the gate contact to the right of each device) drops on Metal2 to a horizontal Metal3 track of its net in that channel. In the switch row and the input-pair row the gates are strapped along the top of the fingers instead, and a gate that rises to the channel above lands on the lowest tracks of that channel, so its drop crosses no other net's track. A track spans only its own terminals and the trunks of its net, and nets whose spans do not meet share a track, so a channel is only as tall as its busiest column needs. A net that is used in more than one channel gets a vertical Metal4 trunk, placed at the median of its terminals and moved sideways only to clear other trunks. Capacitor plates reach their trunks on TopMetal1 or Metal5 strips with a via stack onto the trunk. Each PMOS run has its own n-well with an ntap1 strip on the bulk net of its devices, and each NMOS or resistor run has a ptap1 strip on vss.

| row | devices | width (um) | tracks (nets) |
|---|---|---|---|
| ota_bias | n_sink, n_tail, n_bias | 42.6 | 4 (4) |
| ota_out | p_out (40 fingers), r_zero | 34.0 | 4 (6) |
| ota_load | p_mirror and p_load, five pieces each, a dummy at each end | 29.3 | 3 (3) |
| ota_pair | n_inn and n_inp, two pieces each, a dummy at each end | 71.2 | 5 (5) |
| switches | n_rst, p_rst, top-plate switches and their dummies | 55.9 | 9 (8) |
| common_n, common_p | power-down, phase and bottom-level gates, and the gates of the switch row | 43.4, 42.2 | 21 (39), 8 (24) |
| bits01_n, bits01_p | gates of bits 0 and 1, n_ref0, n_ref1, p_ref0, p_ref1 | 55.3, 59.8 | 15 (33), 14 (37) |
| bit2_n, bit2_p | gates of bit 2, n_ref2, p_ref2, reset drivers | 34.3, 36.6 | 10 (24), 9 (25) |

Cint's top plate drops on TopMetal1 to the iin track at the left end of the switch channel, and its bottom plate on Metal5 to the vout track. The vcm decoupling capacitor is beside the OTA, where vcm feeds the n_inp gates and the p_vcm switches, and the reference capacitors are beside the gate rows that hold n_ref and p_ref. c_comp is centred on ota_out, and r_zero ends that row, so first and zero stay within the OTA rows.

The bounding box is 131.6 x 203.6 um, 26,794 um2, and the wiring capacitance is 1372 fF (figures kf_core.area_um2 and kf_core.wiring_fF of `signoff run signoff/core.toml --only drc,lvs,pex`, layout/kf_core.py at commit bdf76ee). The second cut, with both plates of Cinj on Metal4 trunks, was 131.6 x 209.3 um, 27,552 um2 and 1379 fF in the same run at commit 9622c53. The first cut, with every track running to trunks at the right-hand side, was 68,365 um2 and 4324 fF at commit d664fbb.

## OTA

The OTA is drawn from the tables OTA_SPLIT (how many pieces each device is cut into), OTA_ROWS (the rows from the bottom, with the pieces in order), OTA_RISING (terminals that rise to the switch channel instead of dropping) and OTA_GATE_TOP (rows whose gates are strapped along the top of the fingers). A new OTA edits those lines only. A row may hold NMOS, PMOS and rppd runs, each with its own tap. The input-pair row must stay the top OTA row, directly below the switch channel, and c_comp is placed beside the OTA rows below it.

## Matching

The seven Cinj units are in a 3 x 3 common-centroid core (b2 b1 b2 / d b0 d / b2 b1 b2), where the two dummies are the schematic's xc_dummy0 and xc_dummy1. A ring of 16 more dummy units surrounds it. Every dummy has both plates on vss, and the dummies' Metal5 and TopMetal1 are joined into one sheet through TopVia1 in the gaps. Top plates are strapped on TopMetal2 across each row of the array, and bottom plates on Metal4 strips in the gaps below each row.

Note that 6.402 um, the unit side in kf_injector_unit, is off the 5 nm drawing grid. The unit is drawn 6.400 um square (0.06% less area in every unit, within the 1% that LVS allows), so the ratios between bits are unchanged.

The top-plate switches are placed mirror-symmetric about bit 0 in the switch row: bit 2 half, bit 1 half, bit 0, bit 1 half, bit 2 half. The devices of bits 1 and 2 are split into two equal halves, and each half keeps the order p_vcm_dt, p_vcm, p_sum, p_sum_dt, p_sum_ds.

In the OTA, the input pair is drawn ABBA (n_inn, n_inp, n_inp, n_inn, each piece 25 um with 5 fingers). The mirror and its load are interdigitated in ten 10 um pieces (M L L M M L L M M L). The current sources are symmetric about n_bias (n_sink half, n_tail half, n_bias, n_tail half, n_sink half). The pair row and the mirror row end in a dummy gate on each side, one finger of the neighbouring piece with gate, drain and source on the bulk (vss for the pair, vdda for the mirror). LVS drops these shorted devices, so the device count is unchanged.

## Cinj plates

The two plates of every Cinj unit leave the array on opposite sides. Outside the array, no wire of a top plate runs beside or crosses a wire of a bottom plate, a switch gate or a phase net.

| net | inside the array | out of the array |
|---|---|---|
| top0, top1, top2 | TopMetal2 strip across each row of units | TopMetal1 jumper on the right, under the other top-plate lines, to its own TopMetal2 line (2 um wide, 4 um pitch) that runs down to the switch row |
| bot0, bot1, bot2 | Metal5 tab from each unit to a Metal4 strip in the gap below its row | Metal3 to a Metal4 trunk in the gap between the first and second column of units, which runs down to the bit channels |

The top-plate lines run over a TopMetal1 plane on vss, which reaches at least 1.5 um beyond the outer lines and covers every trunk and track below them. The plane is joined to the dummy sheet of the array and, through five via stacks, to the right-hand vss trunk. Right of the switch row each line steps down by a via stack to a Metal4 riser and a Metal3 track of the switch channel. Those three tracks are the top tracks of the channel, next to the row. Below them lie vout (at the left end only), vcm and vdd, then vss, iin and vss. Only quiet nets share the channel with the top plates, because every gate of the switch row rises to the channel above it (common_n), where the gate trunks from the bit rows end.

## Summing node

iin is the bottom track but one of the switch channel, with a vss track on each side of it from the Cint stack to the last switch. Every other drop in that channel ends on the upper vss track or above it, so no gate or clock wire crosses iin on Metal2 or Metal3. The only wires that cross the lower vss track are iin's own rising drops from the n_inn gates, which leave the top of the pair row and pass over its substrate tap only. The iin track runs from the Cint stack through n_rst, p_rst and the p_sum drains, and it has no trunk. On Metal4, iin is crossed at right angles by the vss, vdd and vcm trunks of the left column only.

## Ports

Every port of kf_core is labelled in the top cell on a pin shape. A port with a trunk is labelled on the top end of its trunk, and a port that stays in one channel (iin, vout, ibias) on its Metal3 track.

## Verification

| check | command | result |
|---|---|---|
| LVS | `signoff extract signoff/core.toml kf_core` and `signoff run signoff/core.toml --only lvs` | 198 devices and 17 ports match |
| DRC | `signoff run signoff/core.toml --only drc` | no violation (density and antenna rules not run) |
| packet charge, extracted core | `make layout && signoff sim build/extracted.toml qc --corner typical`, where build/extracted.toml is signoff/kaoflux.toml with kf_core taken from build/gds/kf_core.gds | see below |
| phase margin, extracted core | `signoff sim signoff/core.toml pm --corner typical` | 61.4 to 63.9 deg, reset loop 61.0 to 61.9 deg (second cut 61.5 to 64.0 and 61.1 to 62.0) |

The packet charge error (qc_c*_pct, per cent, typical corner) for layout/kf_core.py at commit bdf76ee, against the second cut (commit 9622c53) and the schematic (`signoff sim signoff/kaoflux.toml qc --corner typical`):

| code | schematic up, down | second cut up, down | this layout up, down |
|---|---|---|---|
| 1 | -0.22, -0.50 | +19.9, +13.7 | +0.98, -0.38 |
| 2 | -0.17, -0.45 | +8.4, +11.3 | +0.37, +0.31 |
| 4 | -0.31, -0.41 | +3.3, +4.3 | +0.40, +0.36 |
| 7 | -0.31, -0.44 | +11.5, +12.5 | +0.50, +0.34 |

The largest couplings that remain from a top plate or iin to a net that moves during a packet are these (fF, summed over the capacitors of the extracted netlist of the same qc run):

| net | to its own bottom plate | to any other moving net |
|---|---|---|
| top0 | 0.57 | 0.06 (bot1) |
| top1 | 1.12 | 0.19 (bot2) |
| top2 | 2.38 | 0.23 (bot1) |
| iin | | 2.31 (OTA mirror), 2.30 (OTA tail), 0.13 (gsumb2) |

The coupling of a top plate to its own bottom plate is 0.57 fF for every unit, and it is the edge of the unit's TopMetal1 plate seen by the 0.6 um ring of Metal5 around it, which Magic extracts beside the MIM device. Cint shows the same 0.025 fF per um of edge (3.66 fF between iin and vout). It adds 0.9% to every bit alike, and no wiring can remove it. The couplings of iin to the OTA's mirror and tail come from the n_inn fingers themselves (the gate poly beside the drain and source stripes), and those nodes return to their levels after a packet. The cross terms of 0.2 fF come from the TopMetal2 strips of bits 1 and 2 where they pass over a unit of the other bit.

The script still draws the core in three steps for debugging. `layout/kf_core.py --stage injector` draws the injector alone, to be checked against cells/kf_injector.spice, `--stage reset` adds Cint and the reset switch, and the default draws the whole core.

## Failures met

- kf_core and kf_injector held ideal wire-load capacitors (cparasitic_iin, cparasitic_vout, cparasitic_top0 to 2), which LVS refuses. They were removed, because the extracted layout now carries those loads.
- Gate-contact and Via1 pads of 0.29 x 0.26 um broke the Metal1 minimum area (M1.d, 0.09 um2) in 273 places. The pads were made 0.29 x 0.32 um.
- The 6.402 um Cinj unit put the MIM and Metal5 edges off the 5 nm grid (75 and 77 errors). It is drawn 6.400 um, as described above.
- A trunk with a single via was shorter than the Metal4 minimum area (M4.d). Every trunk now extends 0.45 um beyond its end vias.
- The vss shield tracks ran over the Metal3 pad of the Cint top-plate stack (M3.b). The shields now start 0.7 um right of the stack.
- An n_inn gate drop landed on the iin track 0.1 um from a p_sum drop (M2.b and V2.b). A rising drop now jogs on Metal2 above its row's contacts to a column at least 0.5 um from every via on its track.
- Stacking the plate capacitors two by two put the upper band's top-plate stack 1.2 um from the lower capacitor's TopMetal1 (TM1.b, 1.64 um). The capacitors are now one to a band in the left column, 3 um apart.
- Once tracks were cut to their terminals, a net with a single via in a channel left a Metal3 stub under the minimum area (M3.d, 8 places). A span under 0.5 um is now stretched to 0.5 um about its centre, before the tracks are packed.
- The TopMetal1 strips from a capacitor's top plate to its trunk were 1.6 um wide, under the 1.64 um minimum (TM1.a), and left a notch at the via stack (TM1.b). They are now 1.8 um wide and cover the stack's pad.
- With c_comp placed right of every OTA row, the wide input-pair row pushed it 35 um away from ota_out. It is now placed right of the OTA rows below the pair row, which also took 19 um off the block's width.
- Simulated on the extracted netlist, the packets of the second cut were 3 to 20% too large (qc figures above). The Cinj top plates and iin were coupled to nets that step during a packet, mostly along Metal4 trunks that ran top, bottom, top, bottom at 0.5 um pitch for 100 um (10 to 13 fF from a top plate to a bottom plate) and through gate tracks beside the top-plate tracks in the switch channel (up to 6.6 fF). The top plates now run on TopMetal2 over a vss plane on the far side of the array from the bottom-plate trunks, and the switch gates rise out of the switch channel, as described under Cinj plates. No top plate now couples more than 0.23 fF to another moving net.
