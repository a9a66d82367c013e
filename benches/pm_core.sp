kf_core loop gain, integrator and reset configurations, core alone with a bench bias around that of kf_bias

.include ../cells/kf_core.spice

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias current and analog supply for each core
* The bias is the current that kf_bias gives at each corner in the startup bench (13.2, 19.8 and 29.2 uA at slow,
* typical and fast), picked by temperature, and it is run at 0.85, 1 and 1.15 times that. vdda sits behind
* 20 ohm, about the header's drop.
.param ibias_scale=1
.func ibias_corner() {ibias_scale*(temper < 0 ? 13.2u : (temper < 50 ? 19.8u : 29.2u))}
bota_a vdda_a ibias_a i = ibias_corner()
bota_b vdda_b ibias_b i = ibias_corner()
bota_r vdda_r ibias_r i = ibias_corner()
rhdr_a vdd vdda_a 20
rhdr_b vdd vdda_b 20
rhdr_r vdd vdda_r 20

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
xload_a1 0 vout_a 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; comparator input gates
xload_a2 0 vout_a 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* integrator loop in precharge
rcoil_b coil_b coil_br 1.6k
rin_b coil_br iin_b 10meg
cpin_b iin_b 0 2p
xcore_b iin_b vo_b vout_b vcm vrefp vrefn low high high low low low high ibias_b vdda_b vdd 0 kf_core
vinj_b vout_b vo_b dc 0 ac 0
iinj_b 0 vout_b dc 0 ac 0
xload_b1 0 vout_b 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; comparator input gates
xload_b2 0 vout_b 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* reset configuration, no coil emf
rcoil_r vcm coil_rr 1.6k
rin_r coil_rr iin_r 10meg
cpin_r iin_r 0 2p
xcore_r iin_r vo_r vout_r vcm vrefp vrefn low high high low low high high ibias_r vdda_r vdd 0 kf_core
vinj_r vout_r vo_r dc 0 ac 0
iinj_r 0 vout_r dc 0 ac 0
xload_r1 0 vout_r 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; comparator input gates
xload_r2 0 vout_r 0 0 sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

.nodeset v(vout_a)=0.7 v(vout_b)=0.7 v(vout_r)=0.8 v(iin_a)=0.8 v(iin_b)=0.8 v(iin_r)=0.8
* a 1e12 ohm shunt on every node keeps the operating points before each ac from stalling at slow
.option rshunt=1e12

.control
save all
foreach scale 0.85 1 1.15
  alterparam ibias_scale = $scale
  reset
  op
  let vout_op = v(vout_a)
  let vout_op_precharge = v(vout_b)
  set opplot = $curplot

  * voltage injection, then current injection
  alter vinj_a ac=1
  alter vinj_b ac=1
  alter vinj_r ac=1
  ac dec 50 1k 10g
  let tv_a = -v(vo_a)/v(vout_a)
  let tv_b = -v(vo_b)/v(vout_b)
  let tv_r = -v(vo_r)/v(vout_r)
  set vplot = $curplot
  alter vinj_a ac=0
  alter vinj_b ac=0
  alter vinj_r ac=0
  alter iinj_a ac=1
  alter iinj_b ac=1
  alter iinj_r ac=1
  ac dec 50 1k 10g
  alter iinj_a ac=0
  alter iinj_b ac=0
  alter iinj_r ac=0

  * middlebrook: 1/(1+t) = 1/(1+tv) + 1/(1+ti)
  let ti_a = i(vinj_a)/(1-i(vinj_a))
  let t_a = ({$vplot}.tv_a*ti_a-1)/({$vplot}.tv_a+ti_a+2)
  let ti_b = i(vinj_b)/(1-i(vinj_b))
  let t_b = ({$vplot}.tv_b*ti_b-1)/({$vplot}.tv_b+ti_b+2)
  let ti_r = i(vinj_r)/(1-i(vinj_r))
  let t_r = ({$vplot}.tv_r*ti_r-1)/({$vplot}.tv_r+ti_r+2)
  let mag_a = mag(t_a)
  let mag_b = mag(t_b)
  let mag_r = mag(t_r)
  let ph_a = 180+cph(t_a)*180/pi
  let ph_b = 180+cph(t_b)*180/pi
  let ph_r = 180+cph(t_r)*180/pi
  meas ac ugf_a when mag_a=1 fall=1
  meas ac pm_a find ph_a at=ugf_a
  meas ac ugf_b when mag_b=1 fall=1
  meas ac pm_b find ph_b at=ugf_b
  meas ac ugf_r when mag_r=1 fall=1
  meas ac pm_r find ph_r at=ugf_r

  let vout_op = {$opplot}.vout_op
  let vout_op_precharge = {$opplot}.vout_op_precharge
  let ugf_mhz = ugf_a/1e6
  let reset_ugf_mhz = ugf_r/1e6
  echo "bias scale $scale: vout_op = $&vout_op, ugf_mhz = $&ugf_mhz, reset_ugf_mhz = $&reset_ugf_mhz"
  if vout_op > 0.5 & vout_op < 0.9 & vout_op_precharge > 0.5 & vout_op_precharge < 0.9
    echo "phase_margin_deg = $&pm_a"
    echo "phase_margin_deg = $&pm_b"
    echo "reset_margin_deg = $&pm_r"
  else
    echo "operating point outside 0.5 to 0.9 v, no margin printed"
  end
end
.endc
.end
