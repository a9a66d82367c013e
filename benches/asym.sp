kf_core packet asymmetry at code 1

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

* controls through kit buffers on dvdd
vrst rst_s 0 pwl(0 {dvdd} 200n {dvdd} 200.1n 0)
rrst rst_s rst_r 50
xbrst int_rst rst_r dvdd 0 sg13g2_buf_2
vsign sign_s 0 pwl(0 {dvdd} 360n {dvdd} 360.1n 0)
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 400n 0 400.1n {dvdd} 410n {dvdd} 410.1n 0)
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

* window comparators
xcmph vout vthh clk cmph cmp_hi vdda 0 kf_comparator
xcmpl vthl vout clk cmpl cmp_lo vdda 0 kf_comparator
ccmp_hi cmp_hi 0 10f
ccmp_lo cmp_lo 0 10f


.control
save v(vout) v(vcm) v(iin) i(vam_ota)
tran 0.05n 460n 0 0.2n
meas tran vcm_held find v(vcm) at=299n
meas tran iin_held find v(iin) at=299n
meas tran up_before find v(vout) at=299n
meas tran up_after find v(vout) at=349n
meas tran down_before find v(vout) at=399n
meas tran down_after find v(vout) at=449n
meas tran ota_current avg i(vam_ota) from=250n to=295n
let ota_ua = ota_current*1e6
let dv_up = up_after - up_before
let dv_down = down_after - down_before
* the offset that the packets see, as the summing node holds it with no input before the first dump
let vos_mv = 1000*(iin_held - vcm_held)
let dv_up_mv = 1000*dv_up
let dv_down_mv = 1000*dv_down
let asymmetry_pct = 100*(abs(dv_up) - abs(dv_down))/(0.5*(abs(dv_up) + abs(dv_down)))
echo "dv_up_mv = $&dv_up_mv"
echo "dv_down_mv = $&dv_down_mv"
echo "vos_mv = $&vos_mv"
echo "ota_ua = $&ota_ua"
if dv_up > 0 & dv_down < 0
  echo "asymmetry_pct = $&asymmetry_pct"
else
  echo "packet signs wrong, no asymmetry printed"
end
.endc
.end
