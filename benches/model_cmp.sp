Kaoflux comparator decision delay and offset for the model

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

* pin driver held low
vup up_src 0 0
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
vref ref_src 0 pwl(0 0.55 120n 0.55 120.1n 0.85 240n 0.85 240.1n 0.55)
rref ref_src inn 50

* inp as the integrator output, a 2 pf node fed through 500 ohm
* overdrive of 10 mv in both signs at each level, then a ramp up and down across inn for the offset
vin in_src 0 pwl(0 0.540
+ 47n 0.540 47.1n 0.560 67n 0.560 67.1n 0.540 87n 0.540 87.1n 0.560 107n 0.560 107.1n 0.540
+ 120n 0.540 120.1n 0.840
+ 147n 0.840 147.1n 0.860 167n 0.860 167.1n 0.840 187n 0.840 187.1n 0.860 207n 0.860 207.1n 0.840
+ 240n 0.840 240.1n 0.547
+ 260n 0.547 410n 0.553 430n 0.553 580n 0.547)
rin in_src inp 500
cin inp 0 2p

xcmp inp inn clk_o ibias out vdda_cmp 0 kf_comparator

* second comparator with the integrator output on inn, as cmp_lo
rin_lo in_src inn_lo 500
cin_lo inn_lo 0 2p
xcmp_lo inn inn_lo clk_o ibias_cmpl out_lo vdda 0 kf_comparator

.control
save v(clk_o) v(out) v(in_src)
tran 0.1n 590n
let half_a = supply/2
let half_d = digital/2

* delay from the falling clock edge at the comparator to its output
let tclk = 0
let worst_10mv = 0
foreach t 55 75 95 115 155 175 195 215
  let start = $t*1e-9 - 1e-9
  meas tran tclk when v(clk_o)=$&half_d fall=1 td=$&start
  let tout = 1
  meas tran tout when v(out)=$&half_a cross=1 td=$&start
  if tout - tclk gt worst_10mv
    let worst_10mv = tout - tclk
  end
end

* offset from the trip points of the ramps, 0.4 mV a clock
let trip_up = 1
let trip_down = 1
meas tran trip_up_time when v(out)=$&half_a rise=1 td=260n
meas tran trip_up find v(in_src) at=$&trip_up_time
meas tran trip_down_time when v(out)=$&half_a fall=1 td=430n
meas tran trip_down find v(in_src) at=$&trip_down_time
let offset = (trip_up + trip_down)/2 - 0.55

let delay_ps = worst_10mv*1e12
let offset_mv = offset*1e3
echo "cmp_delay_ps = $&delay_ps"
echo "cmp_offset_mv = $&offset_mv"
.endc

.end
