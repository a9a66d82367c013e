kf_core input-referred noise while counting, and the kT/C noise of a code-1 packet

.include ../cells/kf_core.spice

* ngspice has no periodic noise analysis and its devices make no noise in a transient, so this
* deck estimates the noise from .noise on the core held in precharge between packets.
* the kit's rppd makes its own thermal noise in .noise (doc/notes/noise-estimate.md), so no source
* is added beside it. the two lone resistors below keep that checked at every corner.

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias and analog supply header
xbias vdd high vdda ibias cmph cmpl 0 kf_bias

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

* coil servo holds vout at 0.7 v with a dc gain of 100
* its 10 mf crosses over near 0.4 hz, so the servo stays out of the noise band
vset vset 0 0.7
gsrv 0 srv vout vset 1u
csrv srv 0 10m
rsrv srv 0 1e8
esrv coil vcm srv 0 1

* input path and the noise input
rcoil coil coil_r 1.6k
rin coil_r iin 10meg
cpin iin 0 2p
itest 0 iin dc 0 ac 1

* core in precharge at code 1, up sign, ota output joined to vout
xcore iin vout vout vcm vrefp vrefn low high high low low low high ibias vdda vdd 0 kf_core
xcmph vout vthh clk cmph cmp_hi vdda 0 kf_comparator
xcmpl vthl vout clk cmpl cmp_lo vdda 0 kf_comparator

* replica unit for the corner's cap_cmim, and the corner's temperature
vunit unit 0 dc 0 ac 1
xunit unit 0 kf_injector_unit
btemp temp_k 0 v=temper+273.15

* lone kit resistors, each fed by a test current
ippd 0 ppd dc 0 ac 1
xppd ppd 0 0 rppd w=1u l=26u
ihigh 0 rhi dc 0 ac 1
xhigh rhi 0 0 rhigh w=1u l=10u

.nodeset v(vout)=0.7 v(iin)=0.8

.control
op
let vout_op = v(vout)
let temp_k = v(temp_k)

* unit capacitor and test resistors at 1 mhz, the unit with the 0.57 ff of drawn fringe as in the qc deck
ac lin 1 1meg 1meg
let cunit = mag(i(vunit))/(2*pi*1e6)*62.5/61.98
let rppd = real(v(ppd))
let rhigh = real(v(rhi))

* input-referred current noise, 20 points a decade from 10 hz
noise v(vout) itest dec 20 10 100meg
setplot noise1
let density = inoise_spectrum
let power = integ(density^2)

* points at 10 khz, 1 mhz and 10 mhz, the rms from 10 hz to half the 20 mhz count rate
let at_10khz = 20*3
let at_1mhz = 20*5
let at_10mhz = 20*6
let in_density_10khz_pa = density[at_10khz]*1e12
let in_density_pa = density[at_1mhz]*1e12
let in_density_10mhz_pa = density[at_10mhz]*1e12
let in_rms_na = sqrt(power[at_10mhz])*1e9

* kT/C of the code-1 unit, sampled once in precharge and once at the end of the dump
let qn_packet_e = sqrt(2*1.380649e-23*op1.temp_k*ac1.cunit)/1.602176634e-19
let qn_packet_ppm = 1e6*qn_packet_e*1.602176634e-19/(0.8*ac1.cunit)

* kit resistor noise against 4kT/R
noise v(ppd) ippd lin 1 1meg 1meg
let ratio = inoise_spectrum*sqrt(ac1.rppd/(4*1.380649e-23*op1.temp_k))
set rppd_ratio = $&ratio
noise v(rhi) ihigh lin 1 1meg 1meg
let ratio = inoise_spectrum*sqrt(ac1.rhigh/(4*1.380649e-23*op1.temp_k))
set rhigh_ratio = $&ratio

setplot noise1
let vout_op = op1.vout_op
let cunit_ff = ac1.cunit*1e15
echo "vout_op = $&vout_op"
echo "rppd_noise_ratio = $rppd_ratio"
echo "rhigh_noise_ratio = $rhigh_ratio"
echo "temp_k = $&op1.temp_k"
echo "cunit_ff = $&cunit_ff"
if vout_op > 0.6 & vout_op < 0.8
  echo "in_density_10khz_pa = $&in_density_10khz_pa"
  echo "in_density_pa = $&in_density_pa"
  echo "in_density_10mhz_pa = $&in_density_10mhz_pa"
  echo "in_rms_na = $&in_rms_na"
else
  echo "servo lost the output level, no noise printed"
end
echo "qn_packet_e = $&qn_packet_e"
echo "qn_packet_ppm = $&qn_packet_ppm"
.endc
.end
