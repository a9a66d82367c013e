Kaoflux whole channel at qsel 0: no input through wake-up, 3 uA for 0.6 us, 1 uA, then 2 uA for 40 strobes
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

* supplies and references ramp from 0; nodes of the unpowered vdda domain before wake-up have no dc path
* but leakage, which a 1e12 ohm shunt on every node backs
.param vstart=0
.option method=gear rshunt=1e12 klu
.param unit_emf='1u*(10Meg+1.6k)'

.include channel_bench.inc

* coil: nothing until 1.3 us, 3 uA until 1.9 us, 1 uA until 2.5 us, then 2 uA, 40 MHz at code 1
vcoil coil vcm_d pwl(0 0 1.3u 0 1.31u {3*unit_emf} 1.9u {3*unit_emf} 1.91u {unit_emf} 2.5u {unit_emf} 2.51u {2*unit_emf})

* enable at 53 ns, code 0
ven en_s 0 pwl(0 0 103n 0 103.1n {dvdd})
ren en_s en 50
rq0 qsel0 0 50
rq1 qsel1 0 50
rq2 qsel2 0 50

.control
save v(up) v(dn) v(en) v(rdy) v(dvdd) v(xchan.vout) i(vam_in)
* a step limit of 0.4 ns; at 0.5 ns the slow corner met a collapsing step during the wake-up (at 41 ns or 383 ns)
tran 1n 3.8u 0 0.4n

meas tran dvdd_avg avg v(dvdd) from=0 to=100n
let vlogic = dvdd_avg/2

let vout = v(xchan.vout)
let iin = i(vam_in)
set wr_singlescale
set wr_vecnames
wrdata overrange.dat up dn en rdy vout iin
echo "vlogic $&vlogic" > overrange.scalars
.endc
.end
