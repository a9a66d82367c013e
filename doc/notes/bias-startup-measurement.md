# Start-up time read from a ringing current

The first run of the startup testbench at typical printed start_us = 5.9 us, the whole window after power-down release, although every node of kf_bias had settled within 100 ns. The current through the zero-volt source in series with the OTA's bias diode alternated between 17.2 uA and 22.4 uA on every time step. This is the known ringing of the trapezoidal rule on a current through a voltage source, and it kept the 5% band from ever being met.

The startup and cmp testbenches now set method=gear, which damps this ringing. With it the same run gave 0.09 us and an ibias_ota of 19.8 uA.

A second error met in the same deck: in an ngspice control block a bare > or < in a let or if line is taken as output redirection, which left stray files named after the right-hand side in the run folder. The decks use gt and lt instead.

The operating point of the asym and qc decks failed at the slow corner (and in two of ten mismatch samples there), ending in a transient operating point that stopped with 'timestep too small' at the header gate. With pwr_on high and the core current not yet defined, the start-up node sy of kf_bias is held by nothing but the copy of the core current, so the dc solution is ill-conditioned. Both decks now give the operating point a hint (.nodeset) of the header gate at 0 V and of vdda and sy at vdd less 20 mV. The failing sample then converged by gmin stepping. The whole-channel decks start in power-down, where sy is cleared, and need no hint.
