kf_ota open-loop gain and operating-point margins across the output window

.include ../cells/kf_core.spice

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* one kf_bias for each core
xbias_a vdd high vdda_a ibias_a cmph_a cmpl_a 0 kf_bias
xbias_b vdd high vdda_b ibias_b cmph_b cmpl_b 0 kf_bias
xbias_c vdd high vdda_c ibias_c cmph_c cmpl_c 0 kf_bias

* references through 50 ohm from decoupled sources
vcm_s vcm_s 0 0.8
ccm_d vcm_s 0 1n
rcm vcm_s vcm 50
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

* coil servos hold vout at the bottom, middle and top of the window, crossing over near 10 hz
* a dc gain of 100 in each servo keeps the operating point solvable and leaves vout within 0.1 mv of its level
vset_a vset_a 0 0.5
vset_b vset_b 0 0.7
vset_c vset_c 0 0.9
gsrv_a 0 srv_a vout_a vset_a 1u
csrv_a srv_a 0 10u
rsrv_a srv_a 0 1e8
esrv_a coil_a vcm srv_a 0 1
gsrv_b 0 srv_b vout_b vset_b 1u
csrv_b srv_b 0 10u
rsrv_b srv_b 0 1e8
esrv_b coil_b vcm srv_b 0 1
gsrv_c 0 srv_c vout_c vset_c 1u
csrv_c srv_c 0 10u
rsrv_c srv_c 0 1e8
esrv_c coil_c vcm srv_c 0 1

* integrators on kf_ota and Cint alone, each driven by an ac current into the summing node
rcoil_a coil_a coil_ar 1.6k
rin_a coil_ar iin_a 10meg
cpin_a iin_a 0 2p
iac_a 0 iin_a dc 0 ac 1n
xota_a iin_a vcm vout_a ibias_a vdda_a vdd 0 kf_ota
xcint_a iin_a vout_a kf_cint
xcmph_a vout_a vthh clk cmph_a hi_a vdda_a 0 kf_comparator
xcmpl_a vthl vout_a clk cmpl_a lo_a vdda_a 0 kf_comparator

rcoil_b coil_b coil_br 1.6k
rin_b coil_br iin_b 10meg
cpin_b iin_b 0 2p
iac_b 0 iin_b dc 0 ac 1n
xota_b iin_b vcm vout_b ibias_b vdda_b vdd 0 kf_ota
xcint_b iin_b vout_b kf_cint
xcmph_b vout_b vthh clk cmph_b hi_b vdda_b 0 kf_comparator
xcmpl_b vthl vout_b clk cmpl_b lo_b vdda_b 0 kf_comparator

rcoil_c coil_c coil_cr 1.6k
rin_c coil_cr iin_c 10meg
cpin_c iin_c 0 2p
iac_c 0 iin_c dc 0 ac 1n
xota_c iin_c vcm vout_c ibias_c vdda_c vdd 0 kf_ota
xcint_c iin_c vout_c kf_cint
xcmph_c vout_c vthh clk cmph_c hi_c vdda_c 0 kf_comparator
xcmpl_c vthl vout_c clk cmpl_c lo_c vdda_c 0 kf_comparator

* servo levels as a hint, since newton can miss the operating point of a servo around a high-gain ota
.nodeset v(vout_a)=0.5 v(vout_b)=0.7 v(vout_c)=0.9 v(iin_a)=0.8 v(iin_b)=0.8 v(iin_c)=0.8

.control
save all
op

* margins in saturation, the least of the three cores
let pair_a = v(xota_a.fold_p) - v(xota_a.tail) - @n.xota_a.xn_inp.nsg13_lv_nmos[vdss]
let pair_b = v(xota_b.fold_p) - v(xota_b.tail) - @n.xota_b.xn_inp.nsg13_lv_nmos[vdss]
let pair_c = v(xota_c.fold_p) - v(xota_c.tail) - @n.xota_c.xn_inp.nsg13_lv_nmos[vdss]
compose pair_all values $&pair_a $&pair_b $&pair_c
let pair_margin = vecmin(pair_all)

let source_a = v(vdda_a) - v(xota_a.fold_p) - @n.xota_a.xp_src_p.nsg13_lv_pmos[vdss]
let source_b = v(vdda_b) - v(xota_b.fold_p) - @n.xota_b.xp_src_p.nsg13_lv_pmos[vdss]
let source_c = v(vdda_c) - v(xota_c.fold_p) - @n.xota_c.xp_src_p.nsg13_lv_pmos[vdss]
compose source_all values $&source_a $&source_b $&source_c
let source_margin = vecmin(source_all)

let pcascode_a = v(xota_a.fold_p) - v(xota_a.first) - @n.xota_a.xp_cas_p.nsg13_lv_pmos[vdss]
let pcascode_b = v(xota_b.fold_p) - v(xota_b.first) - @n.xota_b.xp_cas_p.nsg13_lv_pmos[vdss]
let pcascode_c = v(xota_c.fold_p) - v(xota_c.first) - @n.xota_c.xp_cas_p.nsg13_lv_pmos[vdss]
compose pcascode_all values $&pcascode_a $&pcascode_b $&pcascode_c
let pcascode_margin = vecmin(pcascode_all)

let ncascode_a = v(xota_a.first) - v(xota_a.first_low) - @n.xota_a.xn_cas_p.nsg13_lv_nmos[vdss]
let ncascode_b = v(xota_b.first) - v(xota_b.first_low) - @n.xota_b.xn_cas_p.nsg13_lv_nmos[vdss]
let ncascode_c = v(xota_c.first) - v(xota_c.first_low) - @n.xota_c.xn_cas_p.nsg13_lv_nmos[vdss]
compose ncascode_all values $&ncascode_a $&ncascode_b $&ncascode_c
let ncascode_margin = vecmin(ncascode_all)

let load_a = v(xota_a.first_low) - @n.xota_a.xn_load_p.nsg13_lv_nmos[vdss]
let load_b = v(xota_b.first_low) - @n.xota_b.xn_load_p.nsg13_lv_nmos[vdss]
let load_c = v(xota_c.first_low) - @n.xota_c.xn_load_p.nsg13_lv_nmos[vdss]
compose load_all values $&load_a $&load_b $&load_c
let load_margin = vecmin(load_all)

let vout_low = v(vout_a)
let vout_mid = v(vout_b)
let vout_high = v(vout_c)
let first_low = v(xota_a.first)
let first_high = v(xota_c.first)
let fold_level = v(xota_b.fold_p)
let tail_level = v(xota_b.tail)

ac dec 10 100 100k
let gain_low = db(v(vout_a)/(v(vcm)-v(iin_a)))
let gain_mid = db(v(vout_b)/(v(vcm)-v(iin_b)))
let gain_high = db(v(vout_c)/(v(vcm)-v(iin_c)))
meas ac gain_low_db find gain_low at=1e3
meas ac gain_mid_db find gain_mid at=1e3
meas ac gain_high_db find gain_high at=1e3
let ota_gain_min_db = gain_low_db
if gain_mid_db < ota_gain_min_db
  let ota_gain_min_db = gain_mid_db
end
if gain_high_db < ota_gain_min_db
  let ota_gain_min_db = gain_high_db
end

let vout_low = op1.vout_low
let vout_mid = op1.vout_mid
let vout_high = op1.vout_high
echo "vout_low = $&vout_low"
echo "vout_mid = $&vout_mid"
echo "vout_high = $&vout_high"
echo "first_low_v = $&op1.first_low"
echo "first_high_v = $&op1.first_high"
echo "fold_v = $&op1.fold_level"
echo "tail_v = $&op1.tail_level"
echo "pair_margin_v = $&op1.pair_margin"
echo "source_margin_v = $&op1.source_margin"
echo "pcascode_margin_v = $&op1.pcascode_margin"
echo "ncascode_margin_v = $&op1.ncascode_margin"
echo "load_margin_v = $&op1.load_margin"
echo "gain_low_db = $&gain_low_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_high_db = $&gain_high_db"
if abs(vout_low - 0.5) < 0.01 & abs(vout_mid - 0.7) < 0.01 & abs(vout_high - 0.9) < 0.01
  echo "ota_gain_min_db = $&ota_gain_min_db"
else
  echo "servo lost an output level, no gain printed"
end
.endc
.end
