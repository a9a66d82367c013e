# kf_ota

kf_ota is a two-stage Miller OTA with a folded-cascode first stage. The NMOS input pair sits at vcm and folds into PMOS cascodes under PMOS current sources. A cascoded NMOS mirror turns the two branches into the single-ended first-stage output (first), which drives a PMOS common-source second stage against an NMOS current sink. The non-inverting input sits at vcm and the inverting input on the summing node, so a rise of the summing node pulls the output down.

| port | use |
|---|---|
| inn | inverting input, the summing node iin |
| inp | non-inverting input, vcm |
| out | output (vo of kf_core) |
| ibias | 20 uA sourced by kf_bias into the bias diode |
| vdda | switched analog supply |
| vdd | n-well of the output device |
| vss | ground |

## Operating point

The bias diode (5/1 um) is copied four times into the 80 uA tail, eighteen times into the output sink and once into a PMOS diode that sets the fold sources. Each fold source (120/1 um) carries 60 uA, 40 uA for its half of the pair and 20 uA for its cascode branch. The pair drains sit about 0.2 V below vdda, so the pair keeps 0.4 V to 0.6 V of drain-source voltage at every corner instead of the 0.3 V of the earlier mirror-loaded stage.

Both cascode levels are made inside the cell from ibias. Each is a 10 uA stack of a long triode device under a half-size replica of the cascode, so the drop across the fold sources and across the mirror devices follows the replica. The mirror is a wide-swing cascode mirror whose input side is diode-connected at the drain of its cascode.

The first-stage output sits at vdda less the gate-source voltage of the second stage, from 0.57 V (slow) to 0.94 V (fast). At the fast corner the PMOS cascode of the output branch enters the edge of saturation, and the gain there is still 69 dB.

## Compensation

A 0.49 pF cap_cmim (18 x 18 um) with about 3 kOhm of rppd in series closes the Miller loop. The larger capacitor (0.34 pF before) moves the loop crossover below the poles of the fold nodes and of the mirror. The pm and ota benches hold vout with a servo of finite dc gain (100) and a hint on the servo levels, because Newton otherwise fails to find the operating point around an 80 dB OTA.

## Figures

Schematic, commit 00cfc4f (the cell is unchanged in 298f986). Gain from benches/ota.sp, phase margins from benches/pm.sp, the rest from benches/asym.sp and benches/qc.sp.

| figure | typical | slow | fast | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -20 C |
|---|---|---|---|---|---|---|
| ota_gain_min_db (dB) | 80.1 | 79.5 | 69.0 | 73.0 | 64.4 | 82.2 |
| gain at vout 0.5 / 0.7 / 0.9 V (dB) | 81.4 / 81.5 / 80.1 | 83.4 / 83.0 / 79.5 | 69.0 / 70.2 / 70.3 | 79.3 / 78.9 / 73.0 | 70.3 / 70.6 / 64.4 | 82.4 / 82.8 / 82.2 |
| first-stage output (V) | 0.75 | 0.58 | 0.93 | 0.61 | 0.69 | 0.90 |
| pair margin, vds less vdsat (V) | 0.43 | 0.42 | 0.43 | 0.28 | 0.19 | 0.57 |
| PMOS cascode margin (V) | 0.11 | 0.24 | -0.11 | 0.09 | -0.05 | 0.12 |
| NMOS cascode margin (V) | 0.40 | 0.31 | 0.45 | 0.21 | 0.23 | 0.58 |
| phase_margin_deg | 62.7 | 65.7 | 59.2 | 65.6 | 59.4 | 59.1 |
| reset_margin_deg | 60.9 | 64.0 | 56.5 | 64.1 | 57.4 | 56.4 |
| loop unity-gain frequency (MHz) | 59 | 42 | 65 | 45 | 56 | 65 |
| worst qc_c*_pct (%) | 0.28 | no operating point | -0.54 | -0.46 | -0.65 | (not run) |

The slow and ff -20 C phase margins were run at commit 298f986, the others at 00cfc4f. The fold sources and the mirror devices sit at the edge of saturation by the kit's vdsat (margins of -0.03 V to +0.06 V), which costs no gain because both are cascoded.

At typical the asym bench gives an asymmetry of 0.38% with nominal devices, an OTA supply current of 580 uA and a systematic input offset of 1.05 mV. The ten-sample mismatch run at typical (`signoff sim signoff/kaoflux.toml asym --corner typical --samples 10`, commit 00cfc4f) gave offsets from -0.78 mV to +2.06 mV with a sigma of 0.81 mV and asymmetries from -0.21% to +0.68%. The mismatch runs at slow and fast were not run.

## Open points

The qc bench finds no operating point at the slow corner (transient operating point, timestep too small, commit 298f986), so the packet_charge rows are not measured there. Its coil servo has no hint on the output level, as the pm and ota benches now have.


The supply current of 580 uA at typical is over the 550 uA planned for the OTA. Halving the PMOS diode branch and cutting the sink to 17x brought it to 530 uA but lowered the phase margin at slow from 65.7 to 59.3 degrees (pm bench), and a 60/2.5 um pair for a lower offset sigma cost a further 3 degrees, so neither is in the cell. The offset sigma of 0.81 mV is just over the 0.8 mV of the architecture, because the fold sources run at a high gm/Id to keep saturation at 0.2 V and add about 0.2 mV to the pair's 0.55 mV.
