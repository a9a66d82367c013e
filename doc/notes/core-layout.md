# kf_core layout

The core (kf_ota, Cint, the reset switch and kf_injector) is drawn by layout/kf_core.py with klayout.db and the kit's PCells. `make layout` writes build/gds/kf_core.gds with the top cell kf_core. The script reads the transistor sizes and nets from cells/kf_core.spice, cells/kf_injector.spice and cells/kf_ota.spice, and places them by a plan written for this core. The picture is doc/plots/kf_core_layout.png, drawn by scripts/plot_layout.py.

![kf_core layout](../plots/kf_core_layout.png)

## Floorplan

Transistors sit in rows, each with a routing channel below it. Every terminal (each source or drain stripe, and the gate contact to the right of each device) drops on Metal2 to a horizontal Metal3 track of its net in that channel. Nets that leave a channel run on vertical Metal4 trunks at the right-hand side of the block, one trunk for each net (1 um wide for vss, vdd and vdda). Each PMOS run has its own n-well with an ntap1 strip on the bulk net of its devices, and each NMOS run has a ptap1 strip on vss. The rows are, from the bottom:

| row | devices | tracks | well |
|---|---|---|---|
| ota_out | p_out, 40 fingers | 4 | vdd |
| ota_bias | n_sink, n_tail, n_bias, r_zero | 5 | |
| ota_load | p_mirror and p_load, five pieces each | 3 | vdda |
| ota_pair | n_inn and n_inp, two pieces each | 6 | |
| switches | n_rst, p_rst, top-plate switches and their dummies | 23 | vdd |
| common_n, common_p | power-down, phase and bottom-level gates | 25, 24 | vdd |
| bits01_n, bits01_p | gates of bits 0 and 1, n_ref0, n_ref1, p_ref0, p_ref1 | 33, 37 | vdd |
| bit2_n, bit2_p | gates of bit 2, n_ref2, p_ref2, reset drivers | 24, 25 | vdd |

Cint (36.46 um square) is placed left of the switch channel. Its top plate (TopMetal1, the first terminal of kf_cint) is on iin, and its bottom plate (Metal5) is on vout, which is the side that the OTA drives through the channel. The Cinj array is placed above the rows, and the reference and vcm decoupling capacitors and c_comp are placed above the array, two in each band. Each capacitor plate reaches the trunks on its own Metal3 lane.

The bounding box is 192.6 x 354.9 um, 68,365 um2 (figure kf_core.area_um2 of `signoff run signoff/core.toml --only drc,lvs`, layout/kf_core.py at commit 6765d5e). Most of the area is the two 50 um reference capacitors, the 36 um vcm capacitor, Cint and the channel tracks, which are not yet packed.

## Matching

The seven Cinj units are in a 3 x 3 common-centroid core (b2 b1 b2 / d b0 d / b2 b1 b2), where the two dummies are the schematic's xc_dummy0 and xc_dummy1. A ring of 16 more dummy units surrounds it. Every dummy has both plates on vss, and the dummies' Metal5 and TopMetal1 are joined into one sheet through TopVia1 in the gaps. Top plates are strapped on TopMetal2 across each row of the array, and bottom plates on Metal4 strips in the gaps below each row.

Note that 6.402 um, the unit side in kf_injector_unit, is off the 5 nm drawing grid. The unit is drawn 6.400 um square (0.06% less area in every unit, within the 1% that LVS allows), so the ratios between bits are unchanged.

The top-plate switches are placed mirror-symmetric about bit 0 in the switch row: bit 2 half, bit 1 half, bit 0, bit 1 half, bit 2 half. The devices of bits 1 and 2 are split into two equal halves, and each half keeps the order p_vcm_dt, p_vcm, p_sum, p_sum_dt, p_sum_ds.

In the OTA, the input pair is drawn ABBA (n_inn, n_inp, n_inp, n_inn, each piece 25 um with 5 fingers). The mirror and its load are interdigitated in ten 10 um pieces (M L L M M L L M M L). The current sources are symmetric about n_bias (n_sink half, n_tail half, n_bias, n_tail half, n_sink half). The OTA is drawn by its own function from the tables OTA_SPLIT and OTA_ROWS, so a new OTA only changes those lines. The input-pair row must stay the top OTA row, directly below the switch channel.

## Summing node

iin is the bottom track of the switch channel, with a vss track on each side of it from the Cint stack to the last switch. Every other drop in that channel ends on the upper vss track or above it, so no gate or clock wire crosses iin. The only wires that cross the lower vss track are iin's own rising drops from the n_inn gates. The iin track runs from the p_sum drains, p_rst and n_rst to the Cint stack, and it has no trunk. Its port label is on Metal3 beside the Cint stack.

## Ports

Every port of kf_core is labelled in the top cell on a pin shape, on the Metal4 trunk of the net, except iin, which is labelled on its Metal3 track.

## Verification

| check | command | result |
|---|---|---|
| LVS | `signoff extract signoff/core.toml kf_core` and `signoff run signoff/core.toml --only lvs` | 198 devices and 17 ports match |
| DRC | `signoff run signoff/core.toml --only drc` | no violation (density and antenna rules not run) |

The core was drawn in three steps, with LVS after each. The injector alone (`layout/kf_core.py --stage injector`) was checked against cells/kf_injector.spice, then the injector with Cint and the reset switch (`--stage reset`) against kf_core without its OTA, and then the whole core.

c_comp sits in the top capacitor band, so the OTA nets first and zero run the height of the block on their trunks. Their wiring is in the extracted netlist that the phase_margin row simulates.

## Failures met

- kf_core and kf_injector held ideal wire-load capacitors (cparasitic_iin, cparasitic_vout, cparasitic_top0 to 2), which LVS refuses. They were removed, because the extracted layout now carries those loads.
- Gate-contact and Via1 pads of 0.29 x 0.26 um broke the Metal1 minimum area (M1.d, 0.09 um2) in 273 places. The pads were made 0.29 x 0.32 um.
- The 6.402 um Cinj unit put the MIM and Metal5 edges off the 5 nm grid (75 and 77 errors). It is drawn 6.400 um, as described above.
- A trunk with a single via was shorter than the Metal4 minimum area (M4.d). Every trunk now extends 0.45 um beyond its end vias.
- The vss shield tracks ran over the Metal3 pad of the Cint top-plate stack (M3.b). The shields now start 0.7 um right of the stack.
- An n_inn gate drop landed on the iin track 0.1 um from a p_sum drop (M2.b and V2.b). A rising drop now jogs on Metal2 above its row's contacts to a column at least 0.5 um from every via on its track.
- Stacking the plate capacitors two by two put the upper band's top-plate stack 1.2 um from the lower capacitor's TopMetal1 (TM1.b, 1.64 um). The upper band now starts 2.5 um above the lower capacitors.
