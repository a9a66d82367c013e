Kaoflux whole channel: wake-up at +1 uA, 40 up strobes, then -1 uA for ten down strobes
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

* the input reverses once the 41st up strobe is in at the slow corner, and the run keeps 1.2 us of down
* strobes after it
.param tin=1n ten=103n trev=3.6u
* supplies and references ramp from 0; nodes of the unpowered vdda domain before wake-up have no dc path
* but leakage, which a 1e12 ohm shunt on every node backs
.param vstart=0
.option method=gear rshunt=1e12 klu
.param emf='1u*(10Meg+1.6k)'

.include channel_bench.inc

* coil emf, enable and code 1 through 50 Ohm
vcoil coil vcm_d pwl(0 0 {tin} 0 {tin+10n} {emf} {trev} {emf} {trev+20n} {-emf})
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {dvdd})
ren en_s en 50
vq0 q0_s 0 {dvdd}
rq0 q0_s qsel0 50
rq1 qsel1 0 50
rq2 qsel2 0 50

.control
save v(up) v(dn) v(en) v(dvdd) v(xchan.vout) i(vam_in) i(vvdd)
* a step limit of 0.5 ns keeps the fast corner off a collapsing step at the packet edges
tran 1n 4.8u 0 0.5n



let vout = v(xchan.vout)
let iin = i(vam_in)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata chan_run.dat up dn en vout iin idd
meas tran dvdd_avg avg v(dvdd) from=0 to=100n
let vlogic = dvdd_avg/2
echo "vlogic $&vlogic" > chan_run.scalars
.endc
.end
