# OTA gain below 60 dB

The mirror-loaded first stage of kf_ota reached only 54 dB to 56 dB at 0.7 V output, less at vout = 0.9 V and at hot, low supply. With vcm at 0.8 V and the PMOS mirror at 0.43 V of gate-source voltage, the input pair had only about 0.3 V across it, where an sg13_lv_nmos at 40 uA shows a gm/gds of 20 to 27 whatever its length. A longer pair (2 um to 4 um) gained 1.4 dB, and a longer second stage (0.3 um to 0.4 um) about 1 dB for a 12% lower unity-gain frequency.

The missing gain left each packet short. A code-1 down packet landed 1.049% short at ff, 1.08 V, 85 C (`signoff sim signoff/kaoflux.toml qc --corner fast --at vdd=1.08`), and code 7 reached -0.95% at ss, 1.08 V, 85 C (`--corner slow --at temp=85`).

## Fix

The pair now folds into PMOS cascodes, so its drains sit about 0.2 V below vdda and the first stage is cascoded on both sides (see ota-design.md). The ota bench gives 64.4 dB or more across the 0.5 V to 0.9 V window at every corner and crossing, with the lowest figure at ff, 1.08 V, 85 C and vout = 0.9 V, where the output device nears triode (commit 00cfc4f). The qc bench then gives -0.65% for the code-1 down packet at ff, 1.08 V, 85 C and -0.46% for code 7 at ss, 1.08 V, 85 C (commit 298f986).

## Attempts

| attempt | result (ota or pm bench, schematic) |
|---|---|
| triode stack of 4/4 um for the PMOS cascode level | cascode gate at 0.38 V at typical, OTA railed |
| 6/3 um triode device, 16/4 um mirror devices | 80 dB at typical, but PMOS cascode in triode at fast (64.8 dB) and a 1 pF mirror node |
| single narrow diode (2/0.5 um) for the PMOS cascode level | fold nodes at vdda at ss 85 C, OTA railed |
| 8/3 um triode device, 308/0.3 um second stage | 65.5 dB or more everywhere, phase margin 43.5 degrees at typical |
| 8/2 um mirror devices, 440/0.3 um second stage | phase margin 51.7 degrees at slow |
| rppd zero resistor doubled to 6 kOhm | crossover up to 70 MHz, phase margin 48.3 degrees at slow |
| Miller capacitor 0.34 pF to 0.49 pF | phase margin 65.7 degrees at slow, kept |
