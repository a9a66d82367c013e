Kaoflux packet gain against spacing for the model: code-1 packets one by one on kf_core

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

* coil with no emf, 2 pf pin
rcoil vcm coil_r 1.6k
rin coil_r iin 10meg
cpin iin 0 2p

* comparator clock, rising every 10 ns and falling 5 ns later
vclk clk_s 0 pulse(0 {dvdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50

* controls through kit buffers on dvdd, reset released at 200 ns
vrst rst_s 0 pwl(0 {dvdd} 200n {dvdd} 200.1n 0)
rrst rst_s rst_r 50
xbrst int_rst rst_r dvdd 0 sg13g2_buf_2

* Each sign gets a packet with no predecessor in 1 us, its sign set 300 ns or more before it, since a
* change of sign moves the bottom plates as a precharge does. Packets 500, 200 and 100 ns after the one
* before follow, each read alone. model_int_groups.sp holds the closer spacings.
vsign sign_s 0 pwl(0 0 1200n 0 1200.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 800n 0 800.1n {dvdd} 810n {dvdd} 810.1n 0 1000n 0 1000.1n {dvdd} 1010n {dvdd} 1010.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 2100n 0 2100.1n {dvdd} 2110n {dvdd} 2110.1n 0 2600n 0 2600.1n {dvdd} 2610n {dvdd} 2610.1n 0 2800n 0 2800.1n {dvdd} 2810n {dvdd} 2810.1n 0 2900n 0 2900.1n {dvdd} 2910n {dvdd} 2910.1n 0)
rdump dump_s dump_r 50
xbdump dump dump_r dvdd 0 sg13g2_buf_2
.option method=gear klu
vhigh high_s 0 {dvdd}
rhigh high_s high_r 50
xbhigh high high_r dvdd 0 sg13g2_buf_2
vlow low_s 0 0
rlow low_s low_r 50
xblow low low_r dvdd 0 sg13g2_buf_2

* core, ota output joined to vout as in the channel
xcore iin vout vout vcm vrefp vrefn dump sign high low low int_rst high ibias vdda_core vdd 0 kf_core

* window comparators as the integrator's load
xcmph vout vthh clk cmph cmp_hi vdda 0 kf_comparator
xcmpl vthl vout clk cmpl cmp_lo vdda 0 kf_comparator
ccmp_hi cmp_hi 0 10f
ccmp_lo cmp_lo 0 10f

.control
save v(vout)
tran 0.05n 3000n 0 0.5n

* reset level, 90 ns after the reset ends
meas tran v_reset find v(vout) at=290n
let vreset_mv = (v_reset-0.8)*1e3
echo "vreset_mv = $&vreset_mv"

* dn packets read one by one
meas tran step_dn_iso_0 find v(vout) at=290n
meas tran step_dn_iso_1 find v(vout) at=390n
let step_dn_iso_mv = (step_dn_iso_1-step_dn_iso_0)*1e3
echo "step_dn_iso_mv = $&step_dn_iso_mv"
meas tran step_dn_500ns_0 find v(vout) at=790n
meas tran step_dn_500ns_1 find v(vout) at=890n
let step_dn_500ns_mv = (step_dn_500ns_1-step_dn_500ns_0)*1e3
echo "step_dn_500ns_mv = $&step_dn_500ns_mv"
meas tran step_dn_200ns_0 find v(vout) at=990n
meas tran step_dn_200ns_1 find v(vout) at=1090n
let step_dn_200ns_mv = (step_dn_200ns_1-step_dn_200ns_0)*1e3
echo "step_dn_200ns_mv = $&step_dn_200ns_mv"
meas tran step_dn_100ns_0 find v(vout) at=1090n
meas tran step_dn_100ns_1 find v(vout) at=1190n
let step_dn_100ns_mv = (step_dn_100ns_1-step_dn_100ns_0)*1e3
echo "step_dn_100ns_mv = $&step_dn_100ns_mv"
* up packets read one by one
meas tran step_up_iso_0 find v(vout) at=2090n
meas tran step_up_iso_1 find v(vout) at=2190n
let step_up_iso_mv = (step_up_iso_1-step_up_iso_0)*1e3
echo "step_up_iso_mv = $&step_up_iso_mv"
meas tran step_up_500ns_0 find v(vout) at=2590n
meas tran step_up_500ns_1 find v(vout) at=2690n
let step_up_500ns_mv = (step_up_500ns_1-step_up_500ns_0)*1e3
echo "step_up_500ns_mv = $&step_up_500ns_mv"
meas tran step_up_200ns_0 find v(vout) at=2790n
meas tran step_up_200ns_1 find v(vout) at=2890n
let step_up_200ns_mv = (step_up_200ns_1-step_up_200ns_0)*1e3
echo "step_up_200ns_mv = $&step_up_200ns_mv"
meas tran step_up_100ns_0 find v(vout) at=2890n
meas tran step_up_100ns_1 find v(vout) at=2990n
let step_up_100ns_mv = (step_up_100ns_1-step_up_100ns_0)*1e3
echo "step_up_100ns_mv = $&step_up_100ns_mv"
.endc
.end
