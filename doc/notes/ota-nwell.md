# Output device well of kf_ota

The second-stage PMOS of kf_ota first had its n-well on vdda. Its drain is vout, so in power-down, with vdda off, the drain junction could forward-bias into vdda from a charged vout and break the rule that every PMOS touching a pin net sits in a well on always-on vdd. kf_ota gained a vdd port, and the output device's well is tied to vdd while its source stays on vdda. The header drops under 20 mV, so the added back-gate bias is negligible.
