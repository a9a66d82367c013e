# Start-up time read from a ringing current

The first run of the startup testbench at typical printed start_us = 5.9 us, the whole window after power-down release, although every node of kf_bias had settled within 100 ns. The current through the zero-volt source in series with the OTA's bias diode alternated between 17.2 uA and 22.4 uA on every time step. This is the known ringing of the trapezoidal rule on a current through a voltage source, and it kept the 5% band from ever being met.

The startup and cmp testbenches now set method=gear, which damps this ringing. With it the same run gave 0.09 us and an ibias_ota of 19.8 uA.

A second error met in the same deck: in an ngspice control block a bare > or < in a let or if line is taken as output redirection, which left stray files named after the right-hand side in the run folder. The decks use gt and lt instead.

The operating point of the asym and qc decks failed at the slow corner (and in two of ten mismatch samples there), ending in a transient operating point that stopped with 'timestep too small' at the header gate. With pwr_on high and the core current not yet defined, the start-up node sy of kf_bias is held by nothing but the copy of the core current, so the dc solution is ill-conditioned. Both decks now give the operating point a hint (.nodeset) of the header gate at 0 V and of vdda and sy at vdd less 20 mV. The failing sample then converged by gmin stepping. The whole-channel decks start in power-down, where sy is cleared, and need no hint.

The hint was later replaced by a start from power-down (bench-operating-point.md).

## A start-up that was never tested

With the start-up device xmsu removed from a copy of kf_bias, the deck still printed a start in 0.189 us at typical. The block was released from power-down, and the step of vdda through the header couples enough charge into the beta multiplier to start it without help. The start time was also read as the last moment outside the 5% band, which has no meaning for a core that never leaves it.

The deck now has a third copy of kf_bias with vdda already up and pwr_on high, whose operating point is solved with the mirror held off (pb at vdd, nb, rs and the start-up node sy at 0 V, as power-down leaves sy) through .ic, and released at t = 0. Its start time is the last moment outside the 5% band before 10 us. start_us is the later of that start and the start after the power-down release, and it is printed only when both cores began below a tenth of their final current and ended between 12 uA and 32 uA, the range of every corner. With xmsu removed the held core starts only from leakage, after 4.2 us at typical (`signoff sim signoff/kaoflux.toml startup --corner typical` on a patched copy, commit 89a8c51 plus the deck change), so bias_startup fails. That copy is the planted fault tests/faults/no_bias_startup.patch. start_ramp_ok, the copy enabled while vdd ramps over 100 us, is held by the project's row bias_start_during_ramp.

| figure | slow | typical | fast |
|---|---|---|---|
| start_held_us | 0.091 | 0.086 | 0.086 |
| start_release_us | 0.094 | 0.090 | 0.082 |
| start_ramp_ok | 1 | 1 | 1 |

From `signoff sim signoff/kaoflux.toml startup --corner CORNER` at commit 295b662, with the earlier OTA as the load.
