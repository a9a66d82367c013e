# OTA compensation on the drawn core

With the folded-cascode OTA drawn, the integrator loop kept only 55.2 degrees at the fast corner (`signoff sim signoff/kaoflux.toml pm` with kf_core from its layout, commit 0206d68), against the 55-degree row, and the reset loop 52.5 degrees. The first-stage output node first picks up about 40 fF of wiring (6.8 fF to vo, 5.5 fF to pbias and 3.9 fF to fold_p among them), which lowers the non-dominant poles.

| c_comp | r_zero | phase margin slow / typical / fast (deg) | crossover slow (MHz) |
|---|---|---|---|
| 0.49 pF (18 um) | 3 kohm (12 um) | 61.0 / 58.3 / 55.2 | 46 |
| 0.49 pF | 4.5 kohm (18 um) | 61.0 / 57.7 / 55.7 | 53 |
| 0.49 pF | 6.5 kohm (26 um) | 48.8 / 43.7 / 45.9 | 69 |
| 0.57 pF (19.5 um) | 4.5 kohm | 68.1 / 63.9 / 61.9 | 50 |

A 6.5 kohm zero sat below the crossover and lifted the gain there, so the margin fell. The cell now uses 0.57 pF with 4.5 kohm (commit a0e2921), which meets the design point of about 70 degrees at slow and keeps the crossover at slow above that of the first cut.
