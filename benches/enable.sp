Kaoflux whole channel: qsel changed while counting, en falling during a dump, short en pulses, a second wake-up
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

* supplies and references ramp from 0; nodes of the unpowered vdda domain before wake-up have no dc path
* but leakage, which a 1e12 ohm shunt on every node backs
.param vstart=0
.option method=gear rshunt=1e12 klu
.param unit_emf='1u*(10Meg+1.6k)'

.include channel_bench.inc

* coil at 1 uA throughout
vcoil coil vcm_d pwl(0 0 1n 0 11n {unit_emf})

* en falls 5 ns into the first dump after 1.6 us, held by a charged bench capacitor
btrig 0 trig i = (time > 1.6u && v(xchan.dump) > 0.5*v(dvdd)) ? 0.1m : 0
ctrig trig 0 1p
rtrig trig 0 1g

* before the trigger en follows en_a; after it, en_b: a 5 ns high pulse across a rising clock edge at 1.852 us,
* the second wake-up at 2.0 us, and a 5 ns low pulse across the rising edge at 3.302 us
ven_a en_a 0 pwl(0 0 103n 0 103.1n {dvdd})
ven_b en_b 0 pwl(0 0 1.85u 0 1.8501u {dvdd} 1.855u {dvdd} 1.8551u 0 2u 0 2.0001u {dvdd}
+ 3.3u {dvdd} 3.3001u 0 3.305u 0 3.3051u {dvdd})
ben en_s 0 v = v(trig) < 0.5 ? v(en_a) : v(en_b)
ren en_s en 50
cen en 0 2p

* code 1, then code 2 from 1.25 us while counting
vq0 q0_s 0 pwl(0 {dvdd} 1.25u {dvdd} 1.2501u 0)
rq0 q0_s qsel0 50
vq1 q1_s 0 pwl(0 0 1.25u 0 1.2501u {dvdd})
rq1 q1_s qsel1 50
rq2 qsel2 0 50

.control
save v(up) v(dn) v(en) v(rdy) v(dvdd) v(xchan.vout) v(xchan.pwr_on) v(xchan.dump) i(vam_in)
* a step limit of 0.4 ns; at 0.5 ns the slow corner met a collapsing step during the wake-up (at 41 ns or 383 ns)
tran 1n 3.8u 0 0.4n

meas tran dvdd_avg avg v(dvdd) from=0 to=100n
let vlogic = dvdd_avg/2

let vout = v(xchan.vout)
let iin = i(vam_in)
let pwr_on = v(xchan.pwr_on)
let dump = v(xchan.dump)
set wr_singlescale
set wr_vecnames
wrdata enable.dat up dn en rdy vout iin pwr_on dump
echo "vlogic $&vlogic" > enable.scalars
.endc
.end
