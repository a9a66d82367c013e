# Bias outputs

kf_bias has two comparator outputs, ibias_cmph and ibias_cmpl, in place of the single ibias_cmp of the first plan. Each comparator receives its own 10 uA into its own NMOS diode, so the two comparators do not share a gate line or its kickback, and a sixteen-channel array can route one output to each comparator.

| pin | current at typical | receiving block |
|---|---|---|
| ibias_ota | 20 uA | kf_ota |
| ibias_cmph | 10 uA | kf_comparator for cmp_hi |
| ibias_cmpl | 10 uA | kf_comparator for cmp_lo |

Every output is a PMOS copy (10/2 um per 10 uA) of the diode in the beta multiplier, sourcing from vdda into an NMOS diode in the receiving block.
