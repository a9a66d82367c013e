# Packets cut short on the drawn core at slow

On the extracted core the qc bench at the slow corner gave -6.79% for a code-7 up packet and -4.14% down, and the error grew with the code (`signoff sim signoff/kaoflux.toml qc --corner slow` with kf_core from its layout, commit 0206d68). The schematic gave -0.46% there.

A probe of the run showed the order of events in the 10 ns dump period at slow: the top plates reached the summing node 3 ns after dump rose, and the bottom plates stepped 6.5 ns after it, because the wiring of the drawn injector slows its gate chain (son, the dump latch, the two buffers, the sign logic and the reference-switch gates). The OTA, at a loop crossover of 46 MHz on the extracted core, had 4 ns left to settle. When the top plates opened, iin was still 40 mV below vcm and about 5% of the code-7 charge stayed on them.

The top-plate switches now stay on the summing node into the precharge period. The inverter that makes dumpb for the son gate is a weak cell (kf_injector_late, pull-up 0.3/2.4 um), so son falls about 4.5 ns after dump at slow and about 2 ns at fast, and two inverters after it square the edge, so the switches still turn off fast. von waits for son to fall, so the plates still break before they make, and the bottom plates return to their precharge level only after that, about 0.5 ns before the next dump can start at 50 MHz. No sign change can come in that time, because kf_ctrl never changes sign on the edge that ends a dump.

| step | qc code 7 up at slow, extracted | commit |
|---|---|---|
| before | -6.79% | 0206d68 |
| weak dumpb inverter, 0.3/0.3 um pull-up | -5.65% | local run |
| 0.3/1.2 um pull-up | -3.08% | local run |
| 0.3/2.4 um pull-up | -0.83% | 4ab129e |
| with the OTA compensation of a0e2921 and the squared edge | -0.99% | 3a5c942 |

The last figure is close to the 1% limit. The remaining error is the settling of the OTA at slow, and more OTA bandwidth (tail and fold current) is the next step if the limit tightens against it.
