kf_core loop gain, integrator and reset configurations

.include ../cells/kf_core.spice

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias and analog supply header, one kf_bias for each core
xbias_a vdd high vdda_a ibias_a cmph_a cmpl_a 0 kf_bias
xbias_b vdd high vdda_b ibias_b cmph_b cmpl_b 0 kf_bias
xbias_r vdd high vdda_r ibias_r cmph_r cmpl_r 0 kf_bias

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

* comparator clock held high, the reset phase
vclk clk_s 0 {dvdd}
rclk clk_s clk 50

* controls through kit buffers on dvdd
vhigh high_s 0 {dvdd}
rhigh high_s high_r 50
xbhigh high high_r dvdd 0 sg13g2_buf_2
vlow low_s 0 0
rlow low_s low_r 50
xblow low low_r dvdd 0 sg13g2_buf_2

* coil servo holds vout of the integrator loops at 0.7 v, crossing over near 10 hz
* a dc gain of 100 in each servo keeps the operating point solvable and leaves vout within 0.1 mv of its level
vset vset 0 0.7
gsrv_a 0 srv_a vout_a vset 1u
csrv_a srv_a 0 10u
rsrv_a srv_a 0 1e8
esrv_a coil_a vcm srv_a 0 1
gsrv_b 0 srv_b vout_b vset 1u
csrv_b srv_b 0 10u
rsrv_b srv_b 0 1e8
esrv_b coil_b vcm srv_b 0 1

* integrator loop during a code-1 dump
rcoil_a coil_a coil_ar 1.6k
rin_a coil_ar iin_a 10meg
cpin_a iin_a 0 2p
xcore_a iin_a vo_a vout_a vcm vrefp vrefn high high high low low low high ibias_a vdda_a vdd 0 kf_core
vinj_a vout_a vo_a dc 0 ac 0
iinj_a 0 vout_a dc 0 ac 0
xcmph_a vout_a vthh clk cmph_a hi_a vdda_a 0 kf_comparator
xcmpl_a vthl vout_a clk cmpl_a lo_a vdda_a 0 kf_comparator

* integrator loop in precharge
rcoil_b coil_b coil_br 1.6k
rin_b coil_br iin_b 10meg
cpin_b iin_b 0 2p
xcore_b iin_b vo_b vout_b vcm vrefp vrefn low high high low low low high ibias_b vdda_b vdd 0 kf_core
vinj_b vout_b vo_b dc 0 ac 0
iinj_b 0 vout_b dc 0 ac 0
xcmph_b vout_b vthh clk cmph_b hi_b vdda_b 0 kf_comparator
xcmpl_b vthl vout_b clk cmpl_b lo_b vdda_b 0 kf_comparator

* reset configuration, no coil emf
rcoil_r vcm coil_rr 1.6k
rin_r coil_rr iin_r 10meg
cpin_r iin_r 0 2p
xcore_r iin_r vo_r vout_r vcm vrefp vrefn low high high low low high high ibias_r vdda_r vdd 0 kf_core
vinj_r vout_r vo_r dc 0 ac 0
iinj_r 0 vout_r dc 0 ac 0
xcmph_r vout_r vthh clk cmph_r hi_r vdda_r 0 kf_comparator
xcmpl_r vthl vout_r clk cmpl_r lo_r vdda_r 0 kf_comparator

* servo levels as a hint, since newton can miss the operating point of a servo around a high-gain ota
.nodeset v(vout_a)=0.7 v(vout_b)=0.7 v(vout_r)=0.8 v(iin_a)=0.8 v(iin_b)=0.8 v(iin_r)=0.8
* a 1e12 ohm shunt on every node keeps the second operating point, before the ac runs, from stalling at slow
.option rshunt=1e12

.control
save all
op
let vout_op = v(vout_a)
let vout_op_precharge = v(vout_b)

* voltage injection, then current injection
alter vinj_a ac=1
alter vinj_b ac=1
alter vinj_r ac=1
ac dec 50 1k 10g
alter vinj_a ac=0
alter vinj_b ac=0
alter vinj_r ac=0
alter iinj_a ac=1
alter iinj_b ac=1
alter iinj_r ac=1
ac dec 50 1k 10g

* middlebrook: 1/(1+t) = 1/(1+tv) + 1/(1+ti)
let tv_a = -ac1.v(vo_a)/ac1.v(vout_a)
let ti_a = i(vinj_a)/(1-i(vinj_a))
let t_a = (tv_a*ti_a-1)/(tv_a+ti_a+2)
let tv_b = -ac1.v(vo_b)/ac1.v(vout_b)
let ti_b = i(vinj_b)/(1-i(vinj_b))
let t_b = (tv_b*ti_b-1)/(tv_b+ti_b+2)
let tv_r = -ac1.v(vo_r)/ac1.v(vout_r)
let ti_r = i(vinj_r)/(1-i(vinj_r))
let t_r = (tv_r*ti_r-1)/(tv_r+ti_r+2)
let mag_a = mag(t_a)
let mag_b = mag(t_b)
let mag_r = mag(t_r)
let ph_a = 180+cph(t_a)*180/pi
let ph_b = 180+cph(t_b)*180/pi
let ph_r = 180+cph(t_r)*180/pi
let gain_r = db(t_r)
meas ac ugf_a when mag_a=1 fall=1
meas ac pm_a find ph_a at=ugf_a
meas ac ugf_b when mag_b=1 fall=1
meas ac pm_b find ph_b at=ugf_b
meas ac ugf_r when mag_r=1 fall=1
meas ac pm_r find ph_r at=ugf_r
meas ac dc_gain find gain_r at=1e3

let vout_op = op1.vout_op
let vout_op_precharge = op1.vout_op_precharge
let ugf_mhz = ugf_a/1e6
let ugf_precharge_mhz = ugf_b/1e6
let reset_ugf_mhz = ugf_r/1e6
echo "vout_op = $&vout_op"
echo "vout_op_precharge = $&vout_op_precharge"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_precharge_mhz = $&ugf_precharge_mhz"
echo "reset_ugf_mhz = $&reset_ugf_mhz"
echo "phase_margin_dump_deg = $&pm_a"
echo "phase_margin_precharge_deg = $&pm_b"
echo "ota_gain_db = $&dc_gain"
if vout_op > 0.5 & vout_op < 0.9 & vout_op_precharge > 0.5 & vout_op_precharge < 0.9
  echo "phase_margin_deg = $&pm_a"
  echo "phase_margin_deg = $&pm_b"
  echo "reset_margin_deg = $&pm_r"
else
  echo "operating point outside 0.5 to 0.9 v, no margin printed"
end

* loop gains for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata pm_loop.dat mag_a ph_a mag_b ph_b mag_r ph_r
.endc
.end
