# OTA gain below 60 dB

The OTA reaches 54 dB to 56 dB at 0.7 V output instead of the 60 dB of the architecture. The first stage gives about 27 dB and the second about 28 dB to 31 dB.

The first stage is limited by the input pair, not by the load. With vcm at 0.8 V and the mirror at 0.43 V of gate-source voltage, the pair has only about 0.3 V across it, and at that point an sg13_lv_nmos at 40 uA shows a gm/gds of about 20 to 27 whatever its length. Lengthening the pair from 2 um to 4 um at the same W/L raised the first-stage gain by only 1.4 dB, and a longer or wider mirror load changed it by less. The second stage is short (0.3 um) to keep the gate load on the first stage low enough for the phase margin, and a 0.4 um second stage gained only about 1 dB for a 12% lower unity-gain frequency.

The missing gain costs charge in each packet. With a feedback factor near 0.45 the packet lands about 0.3% to 0.5% short, which the qc bench shows as a negative error of that size at every code. The error is the same for both signs, so the asymmetry does not see it, and the count-rate figure takes Qc from a replica at the same corner.

A cascode in the first stage does not fit at 1.08 V with the input at 0.8 V. A gain of 60 dB needs either a third gain stage or an input common-mode level nearer the middle of the supply, and both change the architecture.
