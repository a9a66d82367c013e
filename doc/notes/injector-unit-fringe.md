# Cinj unit and the fringe of the drawn plates

Once the top-plate wiring was shielded, the extracted core still delivered 0.3% to 1% more charge than the schematic. The kit's capacitor cell draws a ring of Metal5 around the top plate, and the extraction finds 0.57 fF between the edge of each unit's TopMetal1 and that ring, beside the device itself, which is 0.9% of a 62.5 fF unit. The unit is now 6.375 um square, so that the drawn unit with its fringe is 62.5 fF (commit eacd24e), and the qc bench scales its 50 fC reference by the replica unit against that unit's 61.98 fF at typical. On the schematic, which has no fringe, the packets therefore read about 0.9% small, and every qc row is now judged on the extracted core.

The rate figures take Qc from a replica in the same deck. That replica was a schematic kf_injector, which would have missed the fringe and put 0.9% into every rate error, so it is now a whole kf_core (drawn, like the core in the channel) with its summing node on a bench source at vcm, vout held at the same level and its OTA unpowered (commit 892071a).
