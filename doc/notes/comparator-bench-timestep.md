# Time step failure in the cmp testbench

After the pin drivers of kf_io were widened (final PMOS 6 um to 9 um), the cmp testbench at typical stopped at 1.215 us with "Timestep too small" on node pwr_on, which is a quiet node held through 50 Ohm. The time is 0.35 ns after a falling clock edge, while the comparator regenerates, and the previous sizes ran through at the same settings.

The deck now runs with method=gear and reltol=1e-4. At typical the run then takes about 110 s instead of 26 s. The figures moved by less than the run-to-run spread of the settings (delay 443 ps against 451 ps with the default tolerance before the failure, and 475 ps with the trapezoidal rule), so delays from this testbench are good to about 30 ps.
