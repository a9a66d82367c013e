Kaoflux whole channel: wake-up at +1 uA and 40 up strobes
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

.param tin=1n ten=103n trev=10u
* the unpowered ota of the qc replica leaves nets with no dc path, which a 1e12 ohm shunt on every node defines
.option method=gear rshunt=1e12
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
save v(up) v(dn) v(en) v(dvdd) v(xchan.vout) i(vam_in) i(vvdd) i(vam_cm) i(vam_rp) i(vam_rn) i(vam_th) i(vam_tl) v(q_r) v(q_cint)
* a step limit of 0.2 ns keeps the fast corner off a collapsing step at the packet edges
tran 1n 3.6u 0 0.2n

* replica packet charge; an up packet draws charge out of the summing node
meas tran q_up0 find v(q_r) at=99n
meas tran q_up1 find v(q_r) at=130n
meas tran q_dn0 find v(q_r) at=199n
meas tran q_dn1 find v(q_r) at=230n
let qc_up_ff = -(q_up1-q_up0)*1e3
let qc_dn_ff = (q_dn1-q_dn0)*1e3
let qc = (qc_up_ff+qc_dn_ff)/2*1e-15
echo "qc_up_ff = $&qc_up_ff"
echo "qc_dn_ff = $&qc_dn_ff"

* replica Cint from its charge at a 0.8 V step
meas tran q_cint0 find v(q_cint) at=19n
meas tran q_cint1 find v(q_cint) at=200n
let cint = (q_cint1-q_cint0)*1e-12/0.8
let cint_pf = cint*1e12
echo "cint_pf = $&cint_pf"

let vout = v(xchan.vout)
let iin = i(vam_in)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata chan_up.dat up dn en vout iin idd
echo "qc $&qc" > chan_up.scalars
echo "cint $&cint" >> chan_up.scalars
meas tran dvdd_avg avg v(dvdd) from=0 to=100n
let vlogic = dvdd_avg/2
echo "vlogic $&vlogic" >> chan_up.scalars
.endc
.end
