# Power-down current of kf_core

kf_core alone draws 113 nA in power-down at the fast corner (ff, 1.32 V, 85 C): 58 nA from vdd, 55 nA from vcm and under 0.1 nA from vrefp and vrefn. At the typical corner it is 7 nA. These are operating points of kf_core with pwr_on low, vdda at 0 V, every control low, the references at their levels and the coil at vcm, taken at the end of a 2 us transient. The channel's row of 200 nA covers kf_core, kf_bias, both comparators and kf_io, so kf_core takes more than half of it.

The vcm current is mostly gate leakage. With vdda off the OTA pair has its sources and drains near 0 V while its gates stay at 0.8 V (vcm, and iin held at vcm by the top-plate switches), and each 50/2 um device then leaks about 9 nA. Most of the rest reaches iin through the closed top-plate switches and leaves through the gates of those switches and the reset switch.

The vdd current is leakage of the switch drivers. An off sg13_lv_pmos leaks far more than the power-down section of the architecture assumes: at ff, 1.32 V and 85 C a 3/0.13 um device leaked 10.7 nA and a 100/0.13 um device 325 nA, against 3.8 nA for 100 um in the architecture, while a 1/0.13 um sg13_lv_nmos leaked 1.9 nA. Every PMOS that is off across vdd in power-down is therefore stacked or narrow too. The AOI gates have their power-down input on two PMOS in series, the reset-switch inverter uses 0.3 um devices, and the XOR that sets the bottom level is forced high in power-down so that its NMOS stack is the off side.

The output PMOS of kf_ota has its n-well on vdda, because kf_ota has no vdd port. In power-down vdda is at 0 V, so the drain junction clamps the floating vo near 0.5 V, and the only current into it is the leakage of the open reset switch (about 5 nA at the fast corner). Moving that well to vdd needs a vdd port on kf_ota.
