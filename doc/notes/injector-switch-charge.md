# Top-plate switch charge and packet asymmetry

Any charge that the top-plate switches leave on the summing node in every packet, whatever its sign, adds to packets of one sign and subtracts from the other, so it shows as an asymmetry of twice its share of Qc. At 50 fC, 0.1 fC of such charge is already 0.4%.

The first cut had one top plate for all seven units and 4 um top-plate switches. The dummies alone moved the asymmetry by about 6% for every 1 um of dummy width, and the residue after trimming them was 0.1% in a replica with an ideal summing node. In kf_core, though, the asymmetry was -0.87% at the slow corner and +1.04% at the fast corner. The summing node is still a few tenths of a mV from its final level when the top plate opens, and the shared top plate froze that error on all seven units, even at code 1.

Each bit now has its own top plate and switches (1.5 um a unit), so a code-1 packet freezes the error on one unit only, and the unselected units stay on vcm. The top-side dummy of the sum switch was trimmed to 0.73 um a unit against the 0.75 um dummy of the vcm switch, using a replica injector into a bench source at vcm. With a 40 fF load in place of the comparators the asymmetry is now 0.05% (slow), 0.25% (typical) and 0.39% (fast), of which 2 Vos/Vstep accounts for -0.05%, 0.08% and 0.24%. With the comparators on vout it is -0.01%, 0.13% and 0.76% (see core-design.md).

The trim holds only for the kit's typical charge split. A layout with different parasitics on the top plates will need the dummy width checked again on the extracted core.
