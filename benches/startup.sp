kaoflux bias start-up after a slow supply ramp

* supplies ramped over 100 us, released at 110 us, extra vdda load from 116 us
vsupply vdd 0 pwl(0 0 100u {vdd})
vsupply_ramp vdd_ramp 0 pwl(0 0 100u {vdd})
vsupply_d dvdd 0 pwl(0 0 100u {dvdd})
vclock clk_src 0 {dvdd}
vhigh ref_high 0 0.7
vlow ref_low 0 0.6
vpower pwr_src 0 pwl(0 0 110u 0 110.0001u {dvdd})
rpower pwr_src pwr_on 50
rpower_ramp vdd_ramp pwr_on_ramp 50
iextra vdda 0 pwl(0 0 116u 0 116.1u 0.3m)

* block released after the ramp
xbias vdd pwr_on vdda ibias_ota ibias_cmph ibias_cmpl 0 kf_bias
vota ibias_ota ota_diode 0
* kf_ota as a follower at 0.7 v draws its whole current from vdda
vfollow ota_ref 0 0.7
xota ota_out ota_ref ota_out ota_diode vdda vdd 0 kf_ota
vcmph ibias_cmph cmph_diode 0
xcmph ref_high ref_low clk_src cmph_diode out_high vdda 0 kf_comparator
xcmpl ref_low ref_high clk_src ibias_cmpl out_low vdda 0 kf_comparator
xio 0 0 0 0 0 out_high out_low pwr_on en_o clk_o up dn rdy cmp_hi cmp_lo dvdd 0 kf_io

* block held at zero current with vdda up, released at 0
vsupply_held vdd_held 0 {vdd}
vpower_held pwr_held_src 0 {dvdd}
rpower_held pwr_held_src pwr_on_held 50
xbias_held vdd_held pwr_on_held vdda_held ibias_ota_held ibias_cmph_held ibias_cmpl_held 0 kf_bias
vota_held ibias_ota_held ota_diode_held 0
xota_diode_held ota_diode_held ota_diode_held 0 0 sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xota_tail_held vdda_held ota_diode_held 0 0 sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xcmph_diode_held ibias_cmph_held ibias_cmph_held 0 0 sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcmpl_diode_held ibias_cmpl_held ibias_cmpl_held 0 0 sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* the operating point holds the mirror off and sy cleared, as power-down leaves it
.ic v(vdda_held)={vdd} v(xbias_held.pb)={vdd} v(xbias_held.nb)=0 v(xbias_held.rs)=0 v(xbias_held.sy)=0
+ v(ota_diode_held)=0 v(ibias_cmph_held)=0 v(ibias_cmpl_held)=0

* block enabled while its supply ramps
xbias_ramp vdd_ramp pwr_on_ramp vdda_ramp ibias_ota_ramp ibias_cmph_ramp ibias_cmpl_ramp 0 kf_bias
vota_ramp ibias_ota_ramp ota_diode_ramp 0
xota_ramp ota_out_ramp ota_ref ota_out_ramp ota_diode_ramp vdda_ramp vdd_ramp 0 kf_ota
xcmph_ramp ref_high ref_low clk_src ibias_cmph_ramp out_high_ramp vdda_ramp 0 kf_comparator
xcmpl_ramp ref_low ref_high clk_src ibias_cmpl_ramp out_low_ramp vdda_ramp 0 kf_comparator

.csparam digital_level = {dvdd}
.option method=gear

.control
save v(vdd) v(vdda) v(pwr_on) i(vota_held) v(out_high) v(out_low) v(cmp_hi) v(cmp_lo) i(vsupply) i(vota) i(vcmph) i(vota_ramp) i(iextra)
tran 10n 118u

* power-down current, late in the released block's power-down
meas tran supply_pd avg i(vsupply) from=106u to=110u
let idd_pd_na = -supply_pd*1e9

* comparator outputs held low by kf_io while vdda is off
let clamped = max(abs(v(out_high)), abs(v(out_low)))
meas tran clamp_max max clamped from=20u to=110u
let clamp_mv = clamp_max*1e3

* final currents and start time after release
meas tran ota_final avg i(vota) from=114u to=115.9u
meas tran cmp_final avg i(vcmph) from=114u to=115.9u
meas tran release when v(pwr_on)=0.5*digital_level rise=1
meas tran ota_release_start find i(vota) at=release
let outside = abs(i(vota)/ota_final - 1) gt 0.05
let after_release = (time gt release) * (time lt 115.9u)
let start_release_us = (vecmax(outside*after_release*time) - release)*1e6

* start of the held block, from its zero-current state
meas tran ota_held_start find i(vota_held) at=2n
meas tran ota_held_final avg i(vota_held) from=8u to=10u
let outside_held = abs(i(vota_held)/ota_held_final - 1) gt 0.05
let early = time lt 10u
let start_held_us = vecmax(outside_held*early*time)*1e6

* the block enabled during the ramp must settle to the same current
meas tran ota_ramp_final avg i(vota_ramp) from=114u to=115.9u
let start_ramp_ok = 0
if abs(ota_ramp_final/ota_final - 1) lt 0.05
  let start_ramp_ok = 1
end

* header drop with the whole analog load
meas tran vdd_full avg v(vdd) from=117u to=118u
meas tran vdda_full avg v(vdda) from=117u to=118u
meas tran header_full avg i(vsupply) from=117u to=118u
let header_drop_mv = (vdd_full - vdda_full)*1e3
let header_ma = -header_full*1e3
let ibias_ota_ua = ota_final*1e6
let ibias_cmp_ua = cmp_final*1e6
let ibias_ota_held_ua = ota_held_final*1e6
let ota_held_start_ua = ota_held_start*1e6

echo "start_release_us = $&start_release_us"
echo "ota_held_start_ua = $&ota_held_start_ua"
echo "ibias_ota_held_ua = $&ibias_ota_held_ua"
* a start time is printed only for cores that began below a tenth of their current and ended
* within the range of every corner, 12 to 32 ua
let started = (abs(ota_held_start_ua) lt 0.1*ibias_ota_held_ua) * (ibias_ota_held_ua gt 12) * (ibias_ota_held_ua lt 32)
let started = started * (ibias_ota_ua gt 12) * (ibias_ota_ua lt 32) * (abs(ota_release_start) lt 0.1*ota_final)
if started gt 0
  echo "start_held_us = $&start_held_us"
  let start_us = max(start_held_us, start_release_us)
  echo "start_us = $&start_us"
else
  echo "a core did not start from zero current into its range, no start time printed"
end
echo "start_ramp_ok = $&start_ramp_ok"
echo "ibias_ota_ua = $&ibias_ota_ua"
echo "ibias_cmp_ua = $&ibias_cmp_ua"
echo "header_drop_mv = $&header_drop_mv"
echo "header_ma = $&header_ma"
echo "idd_pd_na = $&idd_pd_na"
echo "clamp_mv = $&clamp_mv"
.endc

.end
