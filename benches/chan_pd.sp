Kaoflux whole channel in power-down: en low, no input, clock running
.include ../build/rtl/kf_ctrl.spice
.include ../cells/kf_core.spice
.include ../cells/kf_channel.spice

* the run starts from the operating point with every supply and reference up and en low, which is the
* state that a long power-down settles to: with the header off, the nodes of the vdda domain only reach
* it by leakage over microseconds, which a run from a supply ramp would count as power-down current
.param vstart=1
* nodes of the unpowered vdda domain have no dc path but leakage, which a 1e12 ohm shunt on every node backs
.option method=gear rshunt=1e12

.include channel_bench.inc

* no input, en low, code 1
vcoil coil vcm_d 0
ven en_s 0 0
ren en_s en 50
vq0 q0_s 0 {dvdd}
rq0 q0_s qsel0 50
rq1 qsel1 0 50
rq2 qsel2 0 50

.control
save v(up) v(dn) v(rdy) v(xchan.pwr_on) v(xchan.vdda) i(vvdd) i(vam_cm) i(vam_rp) i(vam_rn) i(vam_th) i(vam_tl)
tran 1n 300n 0 0.2n

* power-down current over 20 clock periods, summed over vdd and every reference pin
meas tran pd_vdd avg i(vvdd) from=100n to=300n
meas tran pd_vcm avg i(vam_cm) from=100n to=300n
meas tran pd_vrefp avg i(vam_rp) from=100n to=300n
meas tran pd_vrefn avg i(vam_rn) from=100n to=300n
meas tran pd_vthh avg i(vam_th) from=100n to=300n
meas tran pd_vthl avg i(vam_tl) from=100n to=300n
let idd_pd_vdd_na = -pd_vdd*1e9
let idd_pd_vcm_na = pd_vcm*1e9
let idd_pd_vrefp_na = pd_vrefp*1e9
let idd_pd_vrefn_na = pd_vrefn*1e9
let idd_pd_vthh_na = pd_vthh*1e9
let idd_pd_vthl_na = pd_vthl*1e9
let idd_pd_na = abs(idd_pd_vdd_na)+abs(idd_pd_vcm_na)+abs(idd_pd_vrefp_na)+abs(idd_pd_vrefn_na)+abs(idd_pd_vthh_na)+abs(idd_pd_vthl_na)
* pwr_on must stay low from the operating point on, and vdda with it
meas tran pd_pwr_on_max max v(xchan.pwr_on) from=0 to=300n
meas tran pd_vdda_max max v(xchan.vdda) from=0 to=300n
let pd_pwr_on_max_mv = pd_pwr_on_max*1e3
let pd_vdda_max_mv = pd_vdda_max*1e3
echo "pd_pwr_on_max_mv = $&pd_pwr_on_max_mv"
echo "pd_vdda_max_mv = $&pd_vdda_max_mv"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_vdd_na = $&idd_pd_vdd_na"
echo "idd_pd_vcm_na = $&idd_pd_vcm_na"
echo "idd_pd_vrefp_na = $&idd_pd_vrefp_na"
echo "idd_pd_vrefn_na = $&idd_pd_vrefn_na"
echo "idd_pd_vthh_na = $&idd_pd_vthh_na"
echo "idd_pd_vthl_na = $&idd_pd_vthl_na"
.endc
.end
