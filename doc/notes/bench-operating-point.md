# Operating points of the core benches with the folded-cascode OTA

With the folded-cascode OTA (80 dB at typical), the pm and ota decks settled on an operating point with vout stuck near 0 V or near vdda, and the qc deck at the slow corner and the asym deck in three of ten slow mismatch samples stopped with 'Transient op failed, timestep too small' (`signoff sim signoff/kaoflux.toml asym --corner slow --samples 10`, commit a05b9af). The bench servos that hold vout had a dc gain of 10^6, so Newton had to balance two very high gains in series, and the self-biased cascode stacks of the OTA add more solutions to the dc problem.

The servos of pm, pm_core and ota now have a dc gain of 100, which keeps vout within 0.1 mV of its level, and those decks give the servo levels as a .nodeset hint. A hint on vout and iin was not enough for asym and qc, whose integrator has no servo while it is in reset. These two decks now start from power-down: the operating point is solved with pwr_on low, where every bias current is zero, and pwr_on rises at 10 ns. The header then leaves vdda and the nets behind it with no dc path, so the decks set `.option rshunt=1e12`, a 1 TOhm shunt from every node to ground (1 pA at 1 V). With these changes all ten slow samples solved.

Starting from power-down also showed that the integrator takes about 600 ns at the slow corner to settle in reset (the offset read on iin moved from -11 mV at 100 ns to +0.67 mV at 800 ns). The asym deck now reads the offset as the summing node holds it with no input just before the first dump, which is the offset that the packets see, instead of at the end of reset.
