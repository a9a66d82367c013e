Kaoflux integrator gain against packet spacing for the model: code-1 bursts on kf_core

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
* one isolated packet of each sign, then bursts of four of each sign at 20, 30, 50 and 100 ns spacing
vsign sign_s 0 pwl(0 {dvdd} 292n {dvdd} 292.1n 0 392n 0 392.1n {dvdd} 492n {dvdd} 492.1n 0 662n 0 662.1n {dvdd} 832n {dvdd} 832.1n 0 1032n 0 1032.1n {dvdd} 1232n {dvdd} 1232.1n 0 1492n 0 1492.1n {dvdd} 1752n {dvdd} 1752.1n 0 2162n 0 2162.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 400n 0 400.1n {dvdd} 410n {dvdd} 410.1n 0 500n 0 500.1n {dvdd} 510n {dvdd} 510.1n 0 520n 0 520.1n {dvdd} 530n {dvdd} 530.1n 0 540n 0 540.1n {dvdd} 550n {dvdd} 550.1n 0 560n 0 560.1n {dvdd} 570n {dvdd} 570.1n 0 670n 0 670.1n {dvdd} 680n {dvdd} 680.1n 0 690n 0 690.1n {dvdd} 700n {dvdd} 700.1n 0 710n 0 710.1n {dvdd} 720n {dvdd} 720.1n 0 730n 0 730.1n {dvdd} 740n {dvdd} 740.1n 0 840n 0 840.1n {dvdd} 850n {dvdd} 850.1n 0 870n 0 870.1n {dvdd} 880n {dvdd} 880.1n 0 900n 0 900.1n {dvdd} 910n {dvdd} 910.1n 0 930n 0 930.1n {dvdd} 940n {dvdd} 940.1n 0 1040n 0 1040.1n {dvdd} 1050n {dvdd} 1050.1n 0 1070n 0 1070.1n {dvdd} 1080n {dvdd} 1080.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 1130n 0 1130.1n {dvdd} 1140n {dvdd} 1140.1n 0 1240n 0 1240.1n {dvdd} 1250n {dvdd} 1250.1n 0 1290n 0 1290.1n {dvdd} 1300n {dvdd} 1300.1n 0 1340n 0 1340.1n {dvdd} 1350n {dvdd} 1350.1n 0 1390n 0 1390.1n {dvdd} 1400n {dvdd} 1400.1n 0 1500n 0 1500.1n {dvdd} 1510n {dvdd} 1510.1n 0 1550n 0 1550.1n {dvdd} 1560n {dvdd} 1560.1n 0 1600n 0 1600.1n {dvdd} 1610n {dvdd} 1610.1n 0 1650n 0 1650.1n {dvdd} 1660n {dvdd} 1660.1n 0 1760n 0 1760.1n {dvdd} 1770n {dvdd} 1770.1n 0 1860n 0 1860.1n {dvdd} 1870n {dvdd} 1870.1n 0 1960n 0 1960.1n {dvdd} 1970n {dvdd} 1970.1n 0 2060n 0 2060.1n {dvdd} 2070n {dvdd} 2070.1n 0 2170n 0 2170.1n {dvdd} 2180n {dvdd} 2180.1n 0 2270n 0 2270.1n {dvdd} 2280n {dvdd} 2280.1n 0 2370n 0 2370.1n {dvdd} 2380n {dvdd} 2380.1n 0 2470n 0 2470.1n {dvdd} 2480n {dvdd} 2480.1n 0)
rdump dump_s dump_r 50
xbdump dump dump_r dvdd 0 sg13g2_buf_2
.option method=gear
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
tran 0.05n 2580n 0 0.2n

* vout steps, each read before its sign is set and 90 ns after its last dump
meas tran v_iso_dn0 find v(vout) at=290n
meas tran v_iso_dn1 find v(vout) at=390n
meas tran v_iso_up1 find v(vout) at=490n
let step_dn = v_iso_dn1-v_iso_dn0
let step_up = v_iso_up1-v_iso_dn1
let step_dn_mv = step_dn*1e3
let step_up_mv = step_up*1e3
let vreset_mv = (v_iso_dn0-0.8)*1e3
echo "vreset_mv = $&vreset_mv"
echo "step_dn_mv = $&step_dn_mv"
echo "step_up_mv = $&step_up_mv"
meas tran b0_0_20 find v(vout) at=491n
meas tran b1_0_20 find v(vout) at=660n
let gain_dn_20ns = (b1_0_20-b0_0_20)/(4*step_dn)
echo "gain_dn_20ns = $&gain_dn_20ns"
meas tran b0_1_20 find v(vout) at=661n
meas tran b1_1_20 find v(vout) at=830n
let gain_up_20ns = (b1_1_20-b0_1_20)/(4*step_up)
echo "gain_up_20ns = $&gain_up_20ns"
meas tran b0_0_30 find v(vout) at=831n
meas tran b1_0_30 find v(vout) at=1030n
let gain_dn_30ns = (b1_0_30-b0_0_30)/(4*step_dn)
echo "gain_dn_30ns = $&gain_dn_30ns"
meas tran b0_1_30 find v(vout) at=1031n
meas tran b1_1_30 find v(vout) at=1230n
let gain_up_30ns = (b1_1_30-b0_1_30)/(4*step_up)
echo "gain_up_30ns = $&gain_up_30ns"
meas tran b0_0_50 find v(vout) at=1231n
meas tran b1_0_50 find v(vout) at=1490n
let gain_dn_50ns = (b1_0_50-b0_0_50)/(4*step_dn)
echo "gain_dn_50ns = $&gain_dn_50ns"
meas tran b0_1_50 find v(vout) at=1491n
meas tran b1_1_50 find v(vout) at=1750n
let gain_up_50ns = (b1_1_50-b0_1_50)/(4*step_up)
echo "gain_up_50ns = $&gain_up_50ns"
meas tran b0_0_100 find v(vout) at=1751n
meas tran b1_0_100 find v(vout) at=2160n
let gain_dn_100ns = (b1_0_100-b0_0_100)/(4*step_dn)
echo "gain_dn_100ns = $&gain_dn_100ns"
meas tran b0_1_100 find v(vout) at=2161n
meas tran b1_1_100 find v(vout) at=2570n
let gain_up_100ns = (b1_1_100-b0_1_100)/(4*step_up)
echo "gain_up_100ns = $&gain_up_100ns"
.endc
.end
