kaoflux comparator decision delay, offset, kickback and supply current

.csparam supply = {vdd}
.csparam digital = {dvdd}
* gear at reltol 1e-4, because the default tolerance stopped on a too-small time step at typical
.option method=gear reltol=1e-4

* supplies and bias
vsupply vdd 0 {vdd}
vsupply_d dvdd 0 {dvdd}
vpower pwr_src 0 {dvdd}
rpower pwr_src pwr_on 50
xbias vdd pwr_on vdda ibias_ota ibias ibias_cmpl 0 kf_bias
xota_diode ibias_ota ibias_ota 0 0 sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
vsense vdda vdda_cmp 0

* clock through kf_io, falling edges at 5 ns and every 10 ns after
vclock clk_src 0 pulse(0 {dvdd} 0 100p 100p 4.9n 10n)
rclock clk_src clk 50

* one pin driver toggled for its edges
vup up_src 0 pulse(0 {dvdd} 20n 100p 100p 9.9n 20n)
rup up_src up_i 50

xio dvdd clk up_i 0 0 out out_lo pwr_on en_o clk_o up dn rdy cmp_hi cmp_lo dvdd 0 kf_io

* clock pins of kf_ctrl and the clk_o wire, then the pin loads
cclock_load clk_o 0 100f
cup up 0 200f
cdn dn 0 200f
crdy rdy 0 200f
ccmp_hi cmp_hi 0 5f
ccmp_lo cmp_lo 0 5f

* reference on inn at 0.55 v, then 0.85 v, then 0.55 v
vref ref_src 0 pwl(0 0.55 200n 0.55 200.1n 0.85 400n 0.85 400.1n 0.55)
rref ref_src inn 50

* inp as the integrator output, a 2 pf node fed through 500 ohm
* overdrive of 10 mv and 1 mv in both signs at each level, then a ramp up and down across inn for the offset
vin in_src 0 pwl(0 0.540
+ 47n 0.540 47.1n 0.560 67n 0.560 67.1n 0.540 87n 0.540 87.1n 0.560 107n 0.560 107.1n 0.540
+ 127n 0.540 127.1n 0.551 147n 0.551 147.1n 0.549 167n 0.549 167.1n 0.551 187n 0.551 187.1n 0.549
+ 200n 0.549 200.1n 0.840
+ 227n 0.840 227.1n 0.860 247n 0.860 247.1n 0.840 267n 0.840 267.1n 0.860 287n 0.860 287.1n 0.840
+ 307n 0.840 307.1n 0.851 327n 0.851 327.1n 0.849 347n 0.849 347.1n 0.851 367n 0.851 367.1n 0.849
+ 400n 0.849 400.1n 0.547
+ 420n 0.547 1620n 0.553 1640n 0.553 2840n 0.547)
rin in_src inp 500
cin inp 0 2p

xcmp inp inn clk_o ibias out vdda_cmp 0 kf_comparator

* second comparator with the integrator output on inn, as cmp_lo
rin_lo in_src inn_lo 500
cin_lo inn_lo 0 2p
xcmp_lo inn inn_lo clk_o ibias_cmpl out_lo vdda 0 kf_comparator

.control
save v(clk_o) v(up) v(out) v(inp) v(inn_lo) v(in_src) i(vsense)
tran 0.1n 2860n
let half_a = supply/2
let half_d = digital/2
let low_d = digital/10
let high_d = digital*0.9

* delay from the falling clock edge at the comparator to its output
let tclk = 0
let worst_10mv = 0
foreach t 55 75 95 115 235 255 275 295
  let start = $t*1e-9 - 1e-9
  meas tran tclk when v(clk_o)=$&half_d fall=1 td=$&start
  let tout = 1
  meas tran tout when v(out)=$&half_a cross=1 td=$&start
  if tout - tclk gt worst_10mv
    let worst_10mv = tout - tclk
  end
end
let worst_1mv = 0
foreach t 135 155 175 195 315 335 355 375
  let start = $t*1e-9 - 1e-9
  meas tran tclk when v(clk_o)=$&half_d fall=1 td=$&start
  let tout = 1
  meas tran tout when v(out)=$&half_a cross=1 td=$&start
  if tout - tclk gt worst_1mv
    let worst_1mv = tout - tclk
  end
end

* offset from the trip points of the slow ramps
let trip_up = 1
let trip_down = 1
meas tran trip_up_time when v(out)=$&half_a rise=1 td=420n
meas tran trip_up find v(in_src) at=$&trip_up_time
meas tran trip_down_time when v(out)=$&half_a fall=1 td=1640n
meas tran trip_down find v(in_src) at=$&trip_down_time
let offset = (trip_up + trip_down)/2 - 0.55
let hysteresis = trip_up - trip_down

* pin driver edges into 200 ff
meas tran up_rise trig v(up) val=$&low_d rise=2 targ v(up) val=$&high_d rise=2
meas tran up_fall trig v(up) val=$&high_d fall=2 targ v(up) val=$&low_d fall=2

* kickback over the ramps, after the rising clock edge (latch reset) and after the falling one
let reset_phase = v(clk_o) gt half_d
let kick_inp = abs(v(inp) - v(in_src))
let kick_inn = abs(v(inn_lo) - v(in_src))
let kick_inp_rise = kick_inp*reset_phase
let kick_inn_rise = kick_inn*reset_phase
let kick_inp_fall = kick_inp*(1 - reset_phase)
meas tran kick_inp_max max kick_inp_rise from=430n to=2830n
meas tran kick_inn_max max kick_inn_rise from=430n to=2830n
meas tran kick_fall_max max kick_inp_fall from=430n to=2830n
meas tran supply_current avg i(vsense) from=420n to=2820n

let delay_ps = worst_10mv*1e12
let delay_1mv_ps = worst_1mv*1e12
let offset_mv = offset*1e3
let hysteresis_mv = hysteresis*1e3
let kick_mv = kick_inp_max*1e3
let kick_inn_mv = kick_inn_max*1e3
let kick_fall_mv = kick_fall_max*1e3
let current_ua = supply_current*1e6
echo "cmp_delay_ps = $&delay_ps"
echo "cmp_delay_1mv_ps = $&delay_1mv_ps"
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_hysteresis_mv = $&hysteresis_mv"
echo "cmp_kick_mv = $&kick_mv"
echo "cmp_kick_inn_mv = $&kick_inn_mv"
echo "cmp_kick_fall_mv = $&kick_fall_mv"
echo "cmp_ua = $&current_ua"
let rise_ps = up_rise*1e12
let fall_ps = up_fall*1e12
echo "io_rise_ps = $&rise_ps"
echo "io_fall_ps = $&fall_ps"
.endc

.end
