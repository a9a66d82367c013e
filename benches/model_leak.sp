Kaoflux summing-node leakage for the model: kf_core counting, with no packet, vout held across the window

.include ../cells/kf_core.spice

* supplies
* supplies ramped from 0 over 50 ns with the block enabled, so the operating point is all zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* bias and analog supply header
xbias vdd high vdda ibias cmph cmpl 0 kf_bias
vam_ota vdda vdda_core 0

* references through 50 ohm from decoupled sources
vcm_s vcm_s 0 0.8
ccm_d vcm_s 0 1n
rcm vcm_s vcm 50
vrp_s vrp_s 0 1.0
crp_d vrp_s 0 1n
rrp vrp_s vrefp 50
vrn_s vrn_s 0 0.2
crn_d vrn_s 0 1n
rrn vrn_s vrefn 50
vth_s vth_s 0 0.85
cth_d vth_s 0 1n
rth vth_s vthh 50
vtl_s vtl_s 0 0.55
ctl_d vtl_s 0 1n
rtl vtl_s vthl 50

* summing node held at vcm by a source, so its current is the leakage; the 2 pf pin stays on it
vsum sum_s 0 pwl(0 0 50n 0.8)
rsum sum_s iin 50
cpin iin 0 2p
* vout held at the low edge, the middle and the high edge of the window, 400 ns each
vvout vout 0 pwl(0 0 50n 0.55 400n 0.55 410n 0.7 800n 0.7 810n 0.85 1200n 0.85)

* controls: powered, out of reset, no dump
.option method=gear
vhigh high_s 0 {dvdd}
rhigh high_s high_r 50
xbhigh high high_r dvdd 0 sg13g2_buf_2
vlow low_s 0 0
rlow low_s low_r 50
xblow low low_r dvdd 0 sg13g2_buf_2

* core, ota output on vout as in the channel
xcore iin vout vout vcm vrefp vrefn low high high low low low high ibias vdda_core vdd 0 kf_core

.control
save i(vsum) v(iin)
tran 0.5n 1200n
* current into the summing node from the core, averaged over the last 150 ns at each level
meas tran i_lo avg i(vsum) from=250n to=400n
meas tran i_mid avg i(vsum) from=650n to=800n
meas tran i_hi avg i(vsum) from=1050n to=1200n
let leak_lo_pa = i_lo*1e12
let leak_mid_pa = i_mid*1e12
let leak_hi_pa = i_hi*1e12
echo "leak_lo_pa = $&leak_lo_pa"
echo "leak_mid_pa = $&leak_mid_pa"
echo "leak_hi_pa = $&leak_hi_pa"
.endc
.end
