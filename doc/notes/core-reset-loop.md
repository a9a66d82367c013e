# Reset loop margin and the resistive reset switch

The architecture closes the integrator reset with a low-resistance switch, so that the OTA runs at unity feedback into the 2 pF input pin. With a 150 Ohm switch the reset loop had 20 degrees of phase margin at the typical corner. Raising the Miller capacitor to 0.9 pF brought it to 46 degrees at the fast corner, but the loop then crossed over at about 35 MHz, and a code-1 packet was still 2 mV away from its final summing-node level when the top plates opened. The unsettled top-plate charge gave 0.84% of asymmetry at the typical corner.

The reset switch is therefore resistive, about 20 kOhm (a 1.2/1 um PMOS with a 0.3/1 um NMOS beside it). Above a few MHz the feedback in reset runs through Cint, as in the integrator loop, and only at low frequency does the switch close the loop around the OTA. The reset loop then has almost the same margin as the integrator loop (62 to 67 degrees over the corners), and the Miller capacitor could drop to 0.34 pF, which raised the loop's unity-gain frequency to 68 MHz to 89 MHz.

The reset time constant is about 20 kOhm times Cint, 40 ns, so the 640 ns reset of the wake-up sequence covers it about sixteen times. With 1 uA of coil current during reset the switch drops about 20 mV, and the integrator starts from that level when int_rst falls.
