# Header leakage in the PMOS model

The header (sg13_lv_pmos from vdd to vdda) must drop no more than 20 mV at the slow corner with about 0.8 mA of analog load, so it needs about 40 mS at ss, 1.08 V and -20 C. Its leakage in power-down, with vdda near 0 V at ff, 1.32 V and 85 C, was budgeted at 8 nA.

In the kit's model the off current of an sg13_lv_pmos does not scale with width. Operating points at the fast corner (gate on source, drain at 0 V) gave these figures:

| device | off current | on conductance at the slow corner |
|---|---|---|
| 20/0.13 um, one finger | 20 nA | 6.3 mS |
| 100/0.13 um, one finger | 3.8 nA | 12.8 mS |
| 100/0.13 um, 20 fingers of 5 um | 340 nA | 38 mS (at 10 mV drop) |
| 100/0.2 um, one finger | 2.0 nA | 9.6 mS |
| 440/0.2 um, four fingers of 110 um | 8.7 nA | 41 mS |

Narrow fingers leak about 1 nA to 5 nA per um of width, while fingers wider than about 30 um leak a few nA each whatever their width, so the 3.8 nA quoted for a 100/0.13 um device holds only for one wide finger. Two devices in series did not help, because the leakage of a wide finger is not set by drain-induced barrier lowering.

The header is therefore drawn as four fingers of 110 um at L = 0.2 um. It gives 41 mS at the slow corner and 8.7 nA with vdda held at 0 V at the fast corner, slightly above the 8 nA line of the budget. In the startup testbench vdda is only loaded by the blocks, so the measured power-down current of kf_bias is lower (see idd_pd_na). Wide fingers are a model result that should be checked against measured silicon before the power-down row is relied on.
