Kaoflux packet gain against spacing for the model: groups of code-1 packets on kf_core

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

* Groups of each sign at 50, 30 and 20 ns: a packet, an opening packet 100 ns after it, and four more
* at the spacing, read from before the opening packet to 90 ns after the last. The gain of the opening
* packet and the isolated packet come from model_int.sp. Signs alternate between groups so that vout
* stays inside the window.
vsign sign_s 0 pwl(0 {dvdd} 292n {dvdd} 292.1n 0 692n 0 692.1n {dvdd} 1092n {dvdd} 1092.1n 0 1412n 0 1412.1n {dvdd} 1732n {dvdd} 1732.1n 0 2012n 0 2012.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 400n 0 400.1n {dvdd} 410n {dvdd} 410.1n 0 450n 0 450.1n {dvdd} 460n {dvdd} 460.1n 0 500n 0 500.1n {dvdd} 510n {dvdd} 510.1n 0 550n 0 550.1n {dvdd} 560n {dvdd} 560.1n 0 600n 0 600.1n {dvdd} 610n {dvdd} 610.1n 0 700n 0 700.1n {dvdd} 710n {dvdd} 710.1n 0 800n 0 800.1n {dvdd} 810n {dvdd} 810.1n 0 850n 0 850.1n {dvdd} 860n {dvdd} 860.1n 0 900n 0 900.1n {dvdd} 910n {dvdd} 910.1n 0 950n 0 950.1n {dvdd} 960n {dvdd} 960.1n 0 1000n 0 1000.1n {dvdd} 1010n {dvdd} 1010.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 1200n 0 1200.1n {dvdd} 1210n {dvdd} 1210.1n 0 1230n 0 1230.1n {dvdd} 1240n {dvdd} 1240.1n 0 1260n 0 1260.1n {dvdd} 1270n {dvdd} 1270.1n 0 1290n 0 1290.1n {dvdd} 1300n {dvdd} 1300.1n 0 1320n 0 1320.1n {dvdd} 1330n {dvdd} 1330.1n 0 1420n 0 1420.1n {dvdd} 1430n {dvdd} 1430.1n 0 1520n 0 1520.1n {dvdd} 1530n {dvdd} 1530.1n 0 1550n 0 1550.1n {dvdd} 1560n {dvdd} 1560.1n 0 1580n 0 1580.1n {dvdd} 1590n {dvdd} 1590.1n 0 1610n 0 1610.1n {dvdd} 1620n {dvdd} 1620.1n 0 1640n 0 1640.1n {dvdd} 1650n {dvdd} 1650.1n 0 1740n 0 1740.1n {dvdd} 1750n {dvdd} 1750.1n 0 1840n 0 1840.1n {dvdd} 1850n {dvdd} 1850.1n 0 1860n 0 1860.1n {dvdd} 1870n {dvdd} 1870.1n 0 1880n 0 1880.1n {dvdd} 1890n {dvdd} 1890.1n 0 1900n 0 1900.1n {dvdd} 1910n {dvdd} 1910.1n 0 1920n 0 1920.1n {dvdd} 1930n {dvdd} 1930.1n 0 2020n 0 2020.1n {dvdd} 2030n {dvdd} 2030.1n 0 2120n 0 2120.1n {dvdd} 2130n {dvdd} 2130.1n 0 2140n 0 2140.1n {dvdd} 2150n {dvdd} 2150.1n 0 2160n 0 2160.1n {dvdd} 2170n {dvdd} 2170.1n 0 2180n 0 2180.1n {dvdd} 2190n {dvdd} 2190.1n 0 2200n 0 2200.1n {dvdd} 2210n {dvdd} 2210.1n 0)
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
tran 0.05n 2300n 0 0.5n

* opening packet 100 ns after one of its sign, then four at the spacing
meas tran burst_dn_50ns_0 find v(vout) at=390n
meas tran burst_dn_50ns_1 find v(vout) at=690n
let burst_dn_50ns_mv = (burst_dn_50ns_1-burst_dn_50ns_0)*1e3
echo "burst_dn_50ns_mv = $&burst_dn_50ns_mv"
meas tran burst_up_50ns_0 find v(vout) at=790n
meas tran burst_up_50ns_1 find v(vout) at=1090n
let burst_up_50ns_mv = (burst_up_50ns_1-burst_up_50ns_0)*1e3
echo "burst_up_50ns_mv = $&burst_up_50ns_mv"
meas tran burst_dn_30ns_0 find v(vout) at=1190n
meas tran burst_dn_30ns_1 find v(vout) at=1410n
let burst_dn_30ns_mv = (burst_dn_30ns_1-burst_dn_30ns_0)*1e3
echo "burst_dn_30ns_mv = $&burst_dn_30ns_mv"
meas tran burst_up_30ns_0 find v(vout) at=1510n
meas tran burst_up_30ns_1 find v(vout) at=1730n
let burst_up_30ns_mv = (burst_up_30ns_1-burst_up_30ns_0)*1e3
echo "burst_up_30ns_mv = $&burst_up_30ns_mv"
meas tran burst_dn_20ns_0 find v(vout) at=1830n
meas tran burst_dn_20ns_1 find v(vout) at=2010n
let burst_dn_20ns_mv = (burst_dn_20ns_1-burst_dn_20ns_0)*1e3
echo "burst_dn_20ns_mv = $&burst_dn_20ns_mv"
meas tran burst_up_20ns_0 find v(vout) at=2110n
meas tran burst_up_20ns_1 find v(vout) at=2290n
let burst_up_20ns_mv = (burst_up_20ns_1-burst_up_20ns_0)*1e3
echo "burst_up_20ns_mv = $&burst_up_20ns_mv"
.endc
.end
