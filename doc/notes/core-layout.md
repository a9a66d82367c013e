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
| ota_bias | n_sink, n_tail, n_pbias, n_bias, n_cpbias, symmetric about n_bias | 49.4 | 6 (6) |
| ota_out | p_out (40 fingers, n-well on vdd), r_zero | 34.0 | 4 (6) |
| ota_mirror | n_cbias_bot, n_cbias, then n_load_n and n_load_p, then n_cas_n and n_cas_p, with dummies | 60.7 | 6 (7) |
| ota_cascode | p_cbias_top, p_cbias, then p_cas_n and p_cas_p with dummies | 24.9 | 6 (7) |
| ota_fold | p_ncbias, then p_src_n and p_src_p in eight pieces about p_pbias, with dummies | 68.9 | 5 (5) |
| ota_pair | n_inn and n_inp, two pieces each, a dummy at each end | 71.2 | 5 (5) |
| switches | n_rst, p_rst, top-plate switches and their dummies | 55.9 | 9 (8) |
| common_n, common_p | power-down, phase and bottom-level gates, and the gates of the switch row | 43.4, 42.2 | 21 (39), 8 (24) |
| bits01_n, bits01_p | gates of bits 0 and 1, n_ref0, n_ref1, p_ref0, p_ref1 | 55.3, 59.8 | 17 (33), 16 (37) |
| bit2_n, bit2_p | gates of bit 2, n_ref2, p_ref2, reset drivers | 34.3, 36.6 | 11 (24), 11 (25) |

Cint's top plate drops on TopMetal1 to the iin track at the left end of the switch channel, and its bottom plate on Metal5 to the vout track. The vcm decoupling capacitor is beside the OTA, where vcm feeds the n_inp gates and the p_vcm switches, and the reference capacitors are beside the gate rows that hold n_ref and p_ref. c_comp is centred on ota_out, right of r_zero and clear of every row beside it, and the trunks of first and zero are placed just right of that row. first therefore runs only through the channels of ota_out, ota_mirror and ota_cascode, which hold no switching net.

The drawing of commit 37fd434, with the larger compensation capacitor and zero resistor and the two inverters that square the late dumpb edge, is 131.6 x 238.5 um, 31,395 um2 (`make layout`). Before those changes the bounding box was 131.6 x 232.5 um, 30,606 um2, and the wiring capacitance is 1671 fF (figures kf_core.area_um2 and kf_core.wiring_fF of `signoff run signoff/core.toml --only drc,lvs,pex`, layout/kf_core.py at commit 137009d). The folded-cascode OTA added two rows and 29 um of height. The drawing with the two-stage OTA was 131.6 x 203.6 um, 26,794 um2 and 1372 fF at commit bdf76ee, and the first cut, with every track running to trunks at the right-hand side, was 68,365 um2 and 4324 fF at commit d664fbb.

## OTA

The OTA is drawn from the tables OTA_SPLIT (how many pieces each device is cut into), OTA_ROWS (the rows from the bottom, with the pieces in order), OTA_RISING (terminals that rise to the switch channel instead of dropping) and OTA_GATE_TOP (rows whose gates are strapped along the top of the fingers). A new OTA edits those lines only. A row may hold NMOS, PMOS and rppd runs, each with its own tap. A PMOS run has one n-well and one bulk net, so p_out (n-well on vdd) has a row of its own and every other PMOS row is on vdda. The input-pair row must stay the top OTA row, directly below the switch channel.

The rows follow the signal. The fold row lies under the pair row, because fold_n and fold_p join the pair drains, the fold sources and the cascode sources. The cascode row lies under it, and the mirror row under that, because mirror and first join the drains of the two cascode levels. The second stage lies below, next to the mirror row that sets its gate, and the bias row with n_sink is at the bottom next to p_out's drain. Each bias stack is placed in the row of the devices it sets: p_cbias_top and p_cbias beside p_cas_n and p_cas_p, n_cbias and n_cbias_bot beside n_cas_n and n_cas_p, p_pbias inside the fold sources, and p_ncbias, n_pbias and n_cpbias beside the devices whose gates they share.

## Matching

The seven Cinj units are in a 3 x 3 common-centroid core (b2 b1 b2 / d b0 d / b2 b1 b2), where the two dummies are the schematic's xc_dummy0 and xc_dummy1. A ring of 16 more dummy units surrounds it. Every dummy has both plates on vss, and the dummies' Metal5 and TopMetal1 are joined into one sheet through TopVia1 in the gaps. Top plates are strapped on TopMetal2 across each row of the array, and bottom plates on Metal4 strips in the gaps below each row.

The unit is drawn at the side given in kf_injector_unit (6.375 um). The cmim PCell insets its TopMetal1 plate by 35 nm at this side (50 nm at 6.4 um), so the joins of the dummy sheet and of the vss plane are drawn from the PCell's own plate edges, and the centres of vias in the array are put on the 5 nm grid before they are drawn.

The top-plate switches are placed mirror-symmetric about bit 0 in the switch row: bit 2 half, bit 1 half, bit 0, bit 1 half, bit 2 half. The devices of bits 1 and 2 are split into two equal halves, and each half keeps the order p_vcm_dt, p_vcm, p_sum, p_sum_dt, p_sum_ds.

In the OTA the matched devices are cut into equal pieces and drawn in these patterns, where A is the device on the fold_n side and B its partner:

| devices | pieces | pattern |
|---|---|---|
| n_inn, n_inp | 2 x 25 um, 5 fingers | d A B B A d |
| p_src_n, p_src_p | 4 x 30 um, 3 fingers | d A B B A p_pbias A B B A d |
| p_cas_n, p_cas_p | 2 x 10 um, 1 finger | d A B B A d |
| n_load_n, n_load_p | 2 x 4 um, 1 finger | d A B B A d |
| n_cas_n, n_cas_p | 2 x 4 um, 1 finger | d A B B A d |
| n_tail, n_sink | 2 pieces each | n_sink n_tail n_pbias n_bias n_cpbias n_tail n_sink |

A dummy (d) is one finger of the piece beside it with gate, drain and source on the bulk (vss for NMOS, vdda for PMOS). LVS drops these shorted devices, so the device count is unchanged.

## Cinj plates

The two plates of every Cinj unit leave the array on opposite sides. Outside the array, no wire of a top plate runs beside or crosses a wire of a bottom plate, a switch gate or a phase net.

| net | inside the array | out of the array |
|---|---|---|
| top0, top1, top2 | TopMetal2 strip across each row of units | TopMetal1 jumper on the right, under the other top-plate lines, to its own TopMetal2 line (2 um wide, 4 um pitch) that runs down to the switch row |
| bot0, bot1, bot2 | Metal5 tab from each unit to a Metal4 strip in the gap below its row | Metal3 to a Metal4 trunk in the gap between the first and second column of units, which runs down to the bit channels between two vss trunks |

The bottom-plate trunks and their shields alternate at 0.5 um pitch (vss, bot0, vss, bot1, vss, bot2, vss), and the shields are tied to the vss tracks of the NMOS bit channels. In the bit channels each bottom-plate track is one of the lowest tracks, with a supply track on each side (vss below an NMOS row, vdd below a PMOS row). No gate or phase net therefore runs beside a bottom plate outside the array.

The top-plate lines run over a TopMetal1 plane on vss, which reaches at least 1.5 um beyond the outer lines and covers every trunk and track below them. The plane is joined to the dummy sheet of the array and, through five via stacks, to the right-hand vss trunk. Right of the switch row each line steps down by a via stack to a Metal4 riser and a Metal3 track of the switch channel. Those three tracks are the top tracks of the channel, next to the row. Below them lie vout (at the left end only), vcm and vdd, then vss, iin and vss. Only quiet nets share the channel with the top plates, because every gate of the switch row rises to the channel above it (common_n), where the gate trunks from the bit rows end.

## Summing node

iin is the bottom track but one of the switch channel, with a vss track on each side of it from the Cint stack to the last switch. Every other drop in that channel ends on the upper vss track or above it, so no gate or clock wire crosses iin on Metal2 or Metal3. The only wires that cross the lower vss track are iin's own rising drops from the n_inn gates, which leave the top of the pair row and pass over its substrate tap only. The iin track runs from the Cint stack through n_rst, p_rst and the p_sum drains, and it has no trunk. On Metal4, iin is crossed at right angles by the vss, vdd and vcm trunks of the left column only.

## Ports

Every port of kf_core is labelled in the top cell on a pin shape. A port with a trunk is labelled on the top end of its trunk, and a port that stays in one channel (iin, vout, ibias) on its Metal3 track.

## Verification

| check | command | result |
|---|---|---|
| LVS | `signoff extract signoff/core.toml kf_core` and `signoff run signoff/core.toml --only lvs` | 212 devices and 17 ports match |
| DRC | `signoff run signoff/core.toml --only drc` | no violation (density and antenna rules not run) |
| packet charge, extracted core | `make layout && signoff sim build/extracted.toml qc --corner CORNER`, where build/extracted.toml is signoff/kaoflux.toml with kf_core taken from build/gds/kf_core.gds | see below |
| asymmetry, extracted core | `signoff sim build/extracted.toml asym --corner CORNER` | see below |
| phase margin, extracted core | `signoff sim build/extracted.toml pm --corner CORNER` and `signoff sim signoff/core.toml pm --corner typical` | see below |

The figures below are for layout/kf_core.py at commit 137009d. The packet charge error is qc_c*_pct in per cent, up and down, and the schematic gives -0.2 to +0.3 at typical.

| code | typical | slow | fast |
|---|---|---|---|
| 1 | +0.12, -0.02 | -1.22, -0.69 | +0.32, -0.20 |
| 2 | +0.25, +0.06 | -1.93, -1.08 | +0.42, -0.03 |
| 4 | +0.36, +0.31 | -3.21, -1.77 | +0.72, +0.21 |
| 7 | +0.10, +0.30 | -6.79, -4.14 | +1.17, +0.65 |

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| asymmetry_pct | asym, build/extracted.toml | 0.07 (mismatch samples -0.49 to +0.70) | -0.71 (4 of 10 mismatch samples find no operating point) | 0.36 (mismatch samples -0.17 to +1.22) |
| phase_margin_deg | pm, build/extracted.toml | 58.3 to 59.0 | 61.0 to 61.7 | 55.2 to 55.9 |
| reset_margin_deg | pm, build/extracted.toml | 56.4 | 59.1 | 52.5 |
| phase_margin_deg | pm, signoff/core.toml | 55.6 to 59.0 | | |
| reset_margin_deg | pm, signoff/core.toml | 54.6 to 55.8 | | |

The schematic gives an asymmetry of 0.38% at typical and phase margins of 59 to 66 deg. The schematic's own qc at fast (`signoff sim signoff/kaoflux.toml qc --corner fast`, same commit) is -1.33 to -1.12% down and -0.58 to -0.50% up.

The extracted core misses qc at slow (every code but code 1 down, worst code 7 up at -6.8%) and at fast (code 7 up, +1.17%). The loss at slow grows with the code and is larger on up packets, so it is a packet that has not settled or not been fully transferred. Removing wiring capacitors from the extracted netlist of the slow run shows where it is not: without every wiring capacitor the packets are -0.8 to -1.0%, without the capacitors of the OTA's nets they are still -2.7% (code 4 up) and -6.1% (code 7 up), and without those of first and zero, or of the bottom plates to the supplies, nothing changes. The remaining groups (reference, gate and phase nets of the injector) could not be tried, because the slow operating point does not converge once they are removed. The wiring of first (6.8 fF to vo, 4.6 fF to pbias and 3.9 fF to fold_p, besides the supplies) costs the extracted core several degrees of phase margin, and at fast the margin is 0.2 deg above the row. One mismatch sample of asym at fast (1.22%) is outside the row.

The largest couplings that remain from a top plate or iin to a net that moves during a packet are these (fF, summed over the capacitors of the extracted netlist of `signoff run signoff/core.toml --only pex` at the same commit):

| net | to its own bottom plate | to any other moving net |
|---|---|---|
| top0 | 0.58 | 0.06 (bot1) |
| top1 | 1.12 | 0.19 (bot2) |
| top2 | 2.40 | 0.23 (bot1) |
| iin | | 2.31 (OTA fold_n), 2.30 (OTA tail) |

The coupling of a top plate to its own bottom plate is 0.57 fF for every unit, and it is the edge of the unit's TopMetal1 plate seen by the 0.6 um ring of Metal5 around it, which Magic extracts beside the MIM device. kf_injector_unit is sized so that the drawn unit with this fringe is 62.5 fF. Cint shows the same 0.025 fF per um of edge (3.66 fF between iin and vout). The couplings of iin to the OTA's fold_n and tail come from the n_inn fingers themselves (the gate poly beside the drain and source stripes), and those nodes return to their levels after a packet. The cross terms of 0.2 fF come from the TopMetal2 strips of bits 1 and 2 where they pass over a unit of the other bit. The top plates couple to each other on their TopMetal2 lines (up to 22 fF), which is harmless because all of them sit at vcm or on iin.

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
- With c_comp placed right of every OTA row, the wide input-pair row pushed it 35 um away from ota_out. With the folded-cascode OTA the fold and mirror rows are wider still, so the trunks of first and zero are now placed right of ota_out, and c_comp right of them and clear of the rows beside it only.
- Simulated on the extracted netlist, the packets of the second cut (commit 9622c53) were 3 to 20% too large. The Cinj top plates and iin were coupled to nets that step during a packet, mostly along Metal4 trunks that ran top, bottom, top, bottom at 0.5 um pitch for 100 um (10 to 13 fF from a top plate to a bottom plate) and through gate tracks beside the top-plate tracks in the switch channel (up to 6.6 fF). The top plates now run on TopMetal2 over a vss plane on the far side of the array from the bottom-plate trunks, and the switch gates rise out of the switch channel, as described under Cinj plates. No top plate now couples more than 0.23 fF to another moving net.
- At 6.375 um the cmim PCell insets its TopMetal1 plate by 35 nm instead of 50 nm, and the join from the dummy sheet to the vss plane, drawn at the fixed 6.35 um of the 6.4 um unit, left a 15 nm gap (the dummy ring lost vss). Via centres at half the unit side fell on 2.5 nm and came out 0.41 um wide (TV1.a, 9 places). The joins now follow the PCell's own plate edges, and via centres are put on the 5 nm grid first.
- The extracted core put a sign-independent 0.4 fC on every code-1 packet (qc code 1 up +0.75%, down -0.80%, asymmetry 1.49% against 0.38% on the schematic, commit 5c10f0a). Removing wiring capacitors from the extracted netlist one group at a time traced it to bot0, which ran beside switching nets: the son trunk (5.8 fF, 0.5 um away on Metal4 for four rows) and the gsumb0 and gsum0 tracks in the bit channels (3.8 and 1.3 fF). Each edge of these nets kicks bot0, and its reference switch restores the plate, so the charge reaches iin while the top plate is on the summing node and goes to vcm after it has left. Without those 42 capacitors the asymmetry was 0.17%. The bottom-plate trunks now run between vss trunks and their tracks between supply tracks (see Cinj plates), which left 0.8 fF from bot0 to any switching net (gn0), and the figures above.
