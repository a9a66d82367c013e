# kf_ota

kf_ota is a two-stage Miller OTA. An NMOS input pair with a PMOS mirror load drives a PMOS common-source second stage, which works against an NMOS current sink. The non-inverting input sits at vcm and the inverting input on the summing node, so a rise of the summing node pulls the output down.

| port | use |
|---|---|
| inn | inverting input, the summing node iin |
| inp | non-inverting input, vcm |
| out | output (vo of kf_core) |
| ibias | 20 uA sourced by kf_bias into the bias diode |
| vdda | switched analog supply |
| vss | ground |

## Operating point

The bias diode (5/1 um) is copied four times into the 80 uA tail and eighteen times into the output sink, so the OTA draws about 490 uA at the typical corner. The sink keeps about 260 uA at the slow corner with kf_bias, which covers the 220 uA peak of the largest negative packet. The pair (50/2 um each) sits in moderate inversion with its sources near 0.45 V. The mirror load (50/0.5 um) needs 0.43 V of gate-source voltage at the typical corner, so the pair keeps about 0.3 V of drain-source voltage. The second stage (440/0.3 um) is sized to balance the mirror near the typical corner, which leaves a systematic input offset of 0 mV to +1.0 mV over the corners.

## Compensation

A 0.34 pF cap_cmim (15 x 15 um) with about 3 kOhm of rppd in series closes the Miller loop. The resistor puts a left-half-plane zero near the output pole. The compensation is sized for the integrator loop, whose feedback factor is about 0.45. The reset configuration sees nearly the same loop, because the reset switch of kf_core is resistive (see core-reset-loop.md).

## Figures

Figures from benches/pm.sp and benches/asym.sp with kf_bias, schematic, integrator loop at vout = 0.7 V:

| figure | slow | typical | fast |
|---|---|---|---|
| open-loop gain at 1 kHz (dB) | 54.3 | 55.6 | 56.2 |
| loop unity-gain frequency (MHz) | 68 | 80 | 89 |
| phase margin, integrator loop (deg) | 67.9 | 65.4 | 63.3 |
| phase margin, reset loop (deg) | 67.0 | 64.3 | 61.6 |
| OTA supply current (uA) | 333 | 492 | 714 |
| input offset, nominal devices (mV) | -0.01 | 0.42 | 0.98 |

The open-loop gain from the summing node to the output, taken at 10 kHz with the servo holding vout, is 56.1 dB (slow) and 56.2 dB (typical) at vout = 0.5 V, and 51.6 dB (slow) and 54.4 dB (typical) at vout = 0.9 V. The phase margin stays above 64 degrees over that range. The ten-sample mismatch run of the asym bench at the typical corner gave input offsets from -1.40 mV to +1.73 mV, a sigma of about 1.0 mV against the 0.8 mV of the architecture. The mirror load (25 um2 each) is the larger share. A 50 um2 load cost about 5 degrees of phase margin, so the first cut keeps the smaller load.

The gain misses the 60 dB of the architecture (see ota-gain.md).
