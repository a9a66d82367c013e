kf_core packet charge at codes 1, 2, 4 and 7

.include ../cells/kf_core.spice

* supplies
* supplies ramped from 0 over 50 ns with the block enabled, so the operating point is all zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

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

* coil, driven by a bench servo that walks vout to the edge of the window before each packet
vset vset 0 pwl(0 0.8 309.9n 0.8 310n 0.87 449.9n 0.87 450n 0.53 589.9n 0.53 590n 0.87 729.9n 0.87 730n 0.53 869.9n 0.53 870n 0.87 1009.9n 0.87 1010n 0.53 1149.9n 0.53 1150n 0.87 1289.9n 0.87 1290n 0.53)
vwin win 0 pwl(0 0 310n 0 310.1n 1 385n 1 385.1n 0 450n 0 450.1n 1 525n 1 525.1n 0 590n 0 590.1n 1 665n 1 665.1n 0 730n 0 730.1n 1 805n 1 805.1n 0 870n 0 870.1n 1 945n 1 945.1n 0 1010n 0 1010.1n 1 1085n 1 1085.1n 0 1150n 0 1150.1n 1 1225n 1 1225.1n 0 1290n 0 1290.1n 1 1365n 1 1365.1n 0)
bcoil coil vcm v=v(win)*max(-200, min(200, 2000*(v(vout)-v(vset))))
rcoil coil coil_r 1.6k
rin coil_r iin 10meg
cpin iin 0 2p

* comparator clock, rising every 10 ns and falling 5 ns later
vclk clk_s 0 pulse(0 {dvdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50

* controls through kit buffers on dvdd, one packet every 140 ns from 400 ns
* down packets leave from 0.87 v and up packets from 0.53 v, where the channel fires them
vrst rst_s 0 pwl(0 {dvdd} 200n {dvdd} 200.1n 0)
rrst rst_s rst_r 50
xbrst int_rst rst_r dvdd 0 sg13g2_buf_2
vsign sign_s 0 pwl(0 0 450n 0 450.1n {dvdd} 590n {dvdd} 590.1n 0 730n 0 730.1n {dvdd} 870n {dvdd} 870.1n 0 1010n 0 1010.1n {dvdd} 1150n {dvdd} 1150.1n 0 1290n 0 1290.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 400n 0 400.1n {dvdd} 410n {dvdd} 410.1n 0 540n 0 540.1n {dvdd} 550n {dvdd} 550.1n 0 680n 0 680.1n {dvdd} 690n {dvdd} 690.1n 0 820n 0 820.1n {dvdd} 830n {dvdd} 830.1n 0 960n 0 960.1n {dvdd} 970n {dvdd} 970.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 1240n 0 1240.1n {dvdd} 1250n {dvdd} 1250.1n 0 1380n 0 1380.1n {dvdd} 1390n {dvdd} 1390.1n 0)
rdump dump_s dump_r 50
xbdump dump dump_r dvdd 0 sg13g2_buf_2
vcsel0 csel0_s 0 pwl(0 0 310n 0 310.1n {dvdd} 590n {dvdd} 590.1n 0 1150n 0 1150.1n {dvdd})
rcsel0 csel0_s csel0_r 50
xbcsel0 csel0 csel0_r dvdd 0 sg13g2_buf_2
vcsel1 csel1_s 0 pwl(0 0 590n 0 590.1n {dvdd} 870n {dvdd} 870.1n 0 1150n 0 1150.1n {dvdd})
rcsel1 csel1_s csel1_r 50
xbcsel1 csel1 csel1_r dvdd 0 sg13g2_buf_2
vcsel2 csel2_s 0 pwl(0 0 870n 0 870.1n {dvdd})
rcsel2 csel2_s csel2_r 50
xbcsel2 csel2 csel2_r dvdd 0 sg13g2_buf_2
.option method=gear
vhigh high_s 0 {dvdd}
rhigh high_s high_r 50
xbhigh high high_r dvdd 0 sg13g2_buf_2

* core, ota output joined to vout as in the channel
xcore iin vout vout vcm vrefp vrefn dump sign csel0 csel1 csel2 int_rst high ibias vdda vdd 0 kf_core

* window comparators
xcmph vout vthh clk cmph cmp_hi vdda 0 kf_comparator
xcmpl vthl vout clk cmpl cmp_lo vdda 0 kf_comparator
ccmp_hi cmp_hi 0 10f
ccmp_lo cmp_lo 0 10f

* replica cu and cint on a 10 mv/ns ramp, for this corner's cap_cmim
vramp_cu ramp_cu 0 pwl(0 0 100n 1)
xrep_cu ramp_cu 0 kf_injector_unit
vramp_cint ramp_cint 0 pwl(0 0 100n 1)
xrep_cint ramp_cint 0 kf_cint


.control
save v(vout) i(vramp_cu) i(vramp_cint)
tran 0.05n 1440n 0 0.2n
meas tran i_cu avg i(vramp_cu) from=20n to=80n
meas tran i_cint avg i(vramp_cint) from=20n to=80n
* the corner's scale is the replica unit against its 61.98 fF at typical; the drawn unit adds 0.57 fF of fringe to reach 62.5 fF
let cu = abs(i_cu)/1e7
let cint = abs(i_cint)/1e7
let cu_ff = cu*1e15
let cint_pf = cint*1e12
echo "cu_ff = $&cu_ff"
echo "cint_pf = $&cint_pf"
meas tran c1_dn_before find v(vout) at=399n
meas tran c1_dn_after find v(vout) at=449n
let qc_c1_dn_pct = 100*(-1*cint*(c1_dn_after - c1_dn_before)/(1*50e-15*cu/61.98e-15) - 1)
echo "qc_c1_dn_pct = $&qc_c1_dn_pct"
meas tran c1_up_before find v(vout) at=539n
meas tran c1_up_after find v(vout) at=589n
let qc_c1_up_pct = 100*(1*cint*(c1_up_after - c1_up_before)/(1*50e-15*cu/61.98e-15) - 1)
echo "qc_c1_up_pct = $&qc_c1_up_pct"
meas tran c2_dn_before find v(vout) at=679n
meas tran c2_dn_after find v(vout) at=729n
let qc_c2_dn_pct = 100*(-1*cint*(c2_dn_after - c2_dn_before)/(2*50e-15*cu/61.98e-15) - 1)
echo "qc_c2_dn_pct = $&qc_c2_dn_pct"
meas tran c2_up_before find v(vout) at=819n
meas tran c2_up_after find v(vout) at=869n
let qc_c2_up_pct = 100*(1*cint*(c2_up_after - c2_up_before)/(2*50e-15*cu/61.98e-15) - 1)
echo "qc_c2_up_pct = $&qc_c2_up_pct"
meas tran c4_dn_before find v(vout) at=959n
meas tran c4_dn_after find v(vout) at=1009n
let qc_c4_dn_pct = 100*(-1*cint*(c4_dn_after - c4_dn_before)/(4*50e-15*cu/61.98e-15) - 1)
echo "qc_c4_dn_pct = $&qc_c4_dn_pct"
meas tran c4_up_before find v(vout) at=1099n
meas tran c4_up_after find v(vout) at=1149n
let qc_c4_up_pct = 100*(1*cint*(c4_up_after - c4_up_before)/(4*50e-15*cu/61.98e-15) - 1)
echo "qc_c4_up_pct = $&qc_c4_up_pct"
meas tran c7_dn_before find v(vout) at=1239n
meas tran c7_dn_after find v(vout) at=1289n
let qc_c7_dn_pct = 100*(-1*cint*(c7_dn_after - c7_dn_before)/(7*50e-15*cu/61.98e-15) - 1)
echo "qc_c7_dn_pct = $&qc_c7_dn_pct"
meas tran c7_up_before find v(vout) at=1379n
meas tran c7_up_after find v(vout) at=1429n
let qc_c7_up_pct = 100*(1*cint*(c7_up_after - c7_up_before)/(7*50e-15*cu/61.98e-15) - 1)
echo "qc_c7_up_pct = $&qc_c7_up_pct"
.endc
.end
