Kaoflux whole channel for the model bench: wake-up at -1 uA and 40 down strobes
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

* the input is negative so that the first strobe comes soon after the reset: vout leaves reset about
* 50 mV below vthh and 250 mV above vthl. en rises once the supplies are up, at the time the model
* raises it, and the run stops just after the 41st strobe at the slow corner
.param tin=1n ten=53n
.param vstart=0
.option method=gear rshunt=1e12 klu
.param emf='-1u*(10Meg+1.6k)'

.include channel_bench.inc

* coil emf, enable and code 1 through 50 Ohm
vcoil coil vcm_d pwl(0 0 {tin} 0 {tin+10n} {emf})
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {dvdd})
ren en_s en 50
vq0 q0_s 0 {dvdd}
rq0 q0_s qsel0 50
rq1 qsel1 0 50
rq2 qsel2 0 50

.control
save v(up) v(dn) v(en) v(dvdd) v(xchan.vout) i(vam_in)
* a step limit of 0.5 ns keeps the fast corner off a collapsing step at the packet edges
tran 1n 3.1u 0 0.5n

let vout = v(xchan.vout)
let iin = i(vam_in)
set wr_singlescale
set wr_vecnames
wrdata model_chan.dat up dn en vout iin
meas tran dvdd_avg avg v(dvdd) from=60n to=100n
let vlogic = dvdd_avg/2
echo "vlogic $&vlogic" > model_chan.scalars
.endc
.end
