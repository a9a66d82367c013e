Kaoflux packet gain against spacing for the model: code-1 packets on kf_core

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
* before follow, each read alone. Groups of each sign at 50, 30 and 20 ns come next: a packet, a lead
* packet 100 ns after it, and four more at the spacing, read from before the lead to 90 ns after the
* last. Signs alternate between groups so that vout stays inside the window.
vsign sign_s 0 pwl(0 0 1200n 0 1200.1n {dvdd} 2992n {dvdd} 2992.1n 0 3392n 0 3392.1n {dvdd} 3792n {dvdd} 3792.1n 0 4112n 0 4112.1n {dvdd} 4432n {dvdd} 4432.1n 0 4712n 0 4712.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 800n 0 800.1n {dvdd} 810n {dvdd} 810.1n 0 1000n 0 1000.1n {dvdd} 1010n {dvdd} 1010.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 2100n 0 2100.1n {dvdd} 2110n {dvdd} 2110.1n 0 2600n 0 2600.1n {dvdd} 2610n {dvdd} 2610.1n 0 2800n 0 2800.1n {dvdd} 2810n {dvdd} 2810.1n 0 2900n 0 2900.1n {dvdd} 2910n {dvdd} 2910.1n 0 3000n 0 3000.1n {dvdd} 3010n {dvdd} 3010.1n 0 3100n 0 3100.1n {dvdd} 3110n {dvdd} 3110.1n 0 3150n 0 3150.1n {dvdd} 3160n {dvdd} 3160.1n 0 3200n 0 3200.1n {dvdd} 3210n {dvdd} 3210.1n 0 3250n 0 3250.1n {dvdd} 3260n {dvdd} 3260.1n 0 3300n 0 3300.1n {dvdd} 3310n {dvdd} 3310.1n 0 3400n 0 3400.1n {dvdd} 3410n {dvdd} 3410.1n 0 3500n 0 3500.1n {dvdd} 3510n {dvdd} 3510.1n 0 3550n 0 3550.1n {dvdd} 3560n {dvdd} 3560.1n 0 3600n 0 3600.1n {dvdd} 3610n {dvdd} 3610.1n 0 3650n 0 3650.1n {dvdd} 3660n {dvdd} 3660.1n 0 3700n 0 3700.1n {dvdd} 3710n {dvdd} 3710.1n 0 3800n 0 3800.1n {dvdd} 3810n {dvdd} 3810.1n 0 3900n 0 3900.1n {dvdd} 3910n {dvdd} 3910.1n 0 3930n 0 3930.1n {dvdd} 3940n {dvdd} 3940.1n 0 3960n 0 3960.1n {dvdd} 3970n {dvdd} 3970.1n 0 3990n 0 3990.1n {dvdd} 4000n {dvdd} 4000.1n 0 4020n 0 4020.1n {dvdd} 4030n {dvdd} 4030.1n 0 4120n 0 4120.1n {dvdd} 4130n {dvdd} 4130.1n 0 4220n 0 4220.1n {dvdd} 4230n {dvdd} 4230.1n 0 4250n 0 4250.1n {dvdd} 4260n {dvdd} 4260.1n 0 4280n 0 4280.1n {dvdd} 4290n {dvdd} 4290.1n 0 4310n 0 4310.1n {dvdd} 4320n {dvdd} 4320.1n 0 4340n 0 4340.1n {dvdd} 4350n {dvdd} 4350.1n 0 4440n 0 4440.1n {dvdd} 4450n {dvdd} 4450.1n 0 4540n 0 4540.1n {dvdd} 4550n {dvdd} 4550.1n 0 4560n 0 4560.1n {dvdd} 4570n {dvdd} 4570.1n 0 4580n 0 4580.1n {dvdd} 4590n {dvdd} 4590.1n 0 4600n 0 4600.1n {dvdd} 4610n {dvdd} 4610.1n 0 4620n 0 4620.1n {dvdd} 4630n {dvdd} 4630.1n 0 4720n 0 4720.1n {dvdd} 4730n {dvdd} 4730.1n 0 4820n 0 4820.1n {dvdd} 4830n {dvdd} 4830.1n 0 4840n 0 4840.1n {dvdd} 4850n {dvdd} 4850.1n 0 4860n 0 4860.1n {dvdd} 4870n {dvdd} 4870.1n 0 4880n 0 4880.1n {dvdd} 4890n {dvdd} 4890.1n 0 4900n 0 4900.1n {dvdd} 4910n {dvdd} 4910.1n 0)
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
tran 0.05n 5000n 0 0.5n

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
* lead packet 100 ns after one of its sign, then four at the spacing
meas tran burst_dn_50ns_0 find v(vout) at=3090n
meas tran burst_dn_50ns_1 find v(vout) at=3390n
let burst_dn_50ns_mv = (burst_dn_50ns_1-burst_dn_50ns_0)*1e3
echo "burst_dn_50ns_mv = $&burst_dn_50ns_mv"
meas tran burst_up_50ns_0 find v(vout) at=3490n
meas tran burst_up_50ns_1 find v(vout) at=3790n
let burst_up_50ns_mv = (burst_up_50ns_1-burst_up_50ns_0)*1e3
echo "burst_up_50ns_mv = $&burst_up_50ns_mv"
meas tran burst_dn_30ns_0 find v(vout) at=3890n
meas tran burst_dn_30ns_1 find v(vout) at=4110n
let burst_dn_30ns_mv = (burst_dn_30ns_1-burst_dn_30ns_0)*1e3
echo "burst_dn_30ns_mv = $&burst_dn_30ns_mv"
meas tran burst_up_30ns_0 find v(vout) at=4210n
meas tran burst_up_30ns_1 find v(vout) at=4430n
let burst_up_30ns_mv = (burst_up_30ns_1-burst_up_30ns_0)*1e3
echo "burst_up_30ns_mv = $&burst_up_30ns_mv"
meas tran burst_dn_20ns_0 find v(vout) at=4530n
meas tran burst_dn_20ns_1 find v(vout) at=4710n
let burst_dn_20ns_mv = (burst_dn_20ns_1-burst_dn_20ns_0)*1e3
echo "burst_dn_20ns_mv = $&burst_dn_20ns_mv"
meas tran burst_up_20ns_0 find v(vout) at=4810n
meas tran burst_up_20ns_1 find v(vout) at=4990n
let burst_up_20ns_mv = (burst_up_20ns_1-burst_up_20ns_0)*1e3
echo "burst_up_20ns_mv = $&burst_up_20ns_mv"
.endc
.end
