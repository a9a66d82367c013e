kf_core packet charge at codes 1, 2, 4 and 7

.include ../cells/kf_core.spice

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

* coil with no emf, 2 pf pin
rcoil vcm coil_r 1.6k
rin coil_r iin 10meg
cpin iin 0 2p

* comparator clock, rising every 10 ns and falling 5 ns later
vclk clk_s 0 pulse(0 {dvdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50

* controls through kit buffers on dvdd, one packet every 70 ns from 300 ns
vrst rst_s 0 pwl(0 {dvdd} 200n {dvdd} 200.1n 0)
rrst rst_s rst_r 50
xbrst int_rst rst_r dvdd 0 sg13g2_buf_2
vsign sign_s 0 pwl(0 0 370n 0 370.1n {dvdd} 440n {dvdd} 440.1n 0 510n 0 510.1n {dvdd} 580n {dvdd} 580.1n 0 650n 0 650.1n {dvdd} 720n {dvdd} 720.1n 0 790n 0 790.1n {dvdd})
rsign sign_s sign_r 50
xbsign sign sign_r dvdd 0 sg13g2_buf_2
vdump dump_s 0 pwl(0 0 320n 0 320.1n {dvdd} 330n {dvdd} 330.1n 0 390n 0 390.1n {dvdd} 400n {dvdd} 400.1n 0 460n 0 460.1n {dvdd} 470n {dvdd} 470.1n 0 530n 0 530.1n {dvdd} 540n {dvdd} 540.1n 0 600n 0 600.1n {dvdd} 610n {dvdd} 610.1n 0 670n 0 670.1n {dvdd} 680n {dvdd} 680.1n 0 740n 0 740.1n {dvdd} 750n {dvdd} 750.1n 0 810n 0 810.1n {dvdd} 820n {dvdd} 820.1n 0)
rdump dump_s dump_r 50
xbdump dump dump_r dvdd 0 sg13g2_buf_2
vcsel0 csel0_s 0 pwl(0 0 300n 0 300.1n {dvdd} 440n {dvdd} 440.1n 0 720n 0 720.1n {dvdd})
rcsel0 csel0_s csel0_r 50
xbcsel0 csel0 csel0_r dvdd 0 sg13g2_buf_2
vcsel1 csel1_s 0 pwl(0 0 440n 0 440.1n {dvdd} 580n {dvdd} 580.1n 0 720n 0 720.1n {dvdd})
rcsel1 csel1_s csel1_r 50
xbcsel1 csel1 csel1_r dvdd 0 sg13g2_buf_2
vcsel2 csel2_s 0 pwl(0 0 580n 0 580.1n {dvdd})
rcsel2 csel2_s csel2_r 50
xbcsel2 csel2 csel2_r dvdd 0 sg13g2_buf_2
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

* the start-up node of kf_bias is undefined in a dc solution with pwr_on high, so the operating point gets its running level as a hint
.nodeset v(xbias.hdr_gate)=0 v(vdda)={vdd-0.02} v(xbias.sy)={vdd-0.02}

.control
save v(vout) i(vramp_cu) i(vramp_cint)
tran 0.05n 860n 0 0.2n
meas tran i_cu avg i(vramp_cu) from=20n to=80n
meas tran i_cint avg i(vramp_cint) from=20n to=80n
let cu = abs(i_cu)/1e7
let cint = abs(i_cint)/1e7
let cu_ff = cu*1e15
let cint_pf = cint*1e12
echo "cu_ff = $&cu_ff"
echo "cint_pf = $&cint_pf"
meas tran c1_dn_before find v(vout) at=319n
meas tran c1_dn_after find v(vout) at=369n
let qc_c1_dn_pct = 100*(-1*cint*(c1_dn_after - c1_dn_before)/(1*50e-15*cu/62.5e-15) - 1)
echo "qc_c1_dn_pct = $&qc_c1_dn_pct"
meas tran c1_up_before find v(vout) at=389n
meas tran c1_up_after find v(vout) at=439n
let qc_c1_up_pct = 100*(1*cint*(c1_up_after - c1_up_before)/(1*50e-15*cu/62.5e-15) - 1)
echo "qc_c1_up_pct = $&qc_c1_up_pct"
meas tran c2_dn_before find v(vout) at=459n
meas tran c2_dn_after find v(vout) at=509n
let qc_c2_dn_pct = 100*(-1*cint*(c2_dn_after - c2_dn_before)/(2*50e-15*cu/62.5e-15) - 1)
echo "qc_c2_dn_pct = $&qc_c2_dn_pct"
meas tran c2_up_before find v(vout) at=529n
meas tran c2_up_after find v(vout) at=579n
let qc_c2_up_pct = 100*(1*cint*(c2_up_after - c2_up_before)/(2*50e-15*cu/62.5e-15) - 1)
echo "qc_c2_up_pct = $&qc_c2_up_pct"
meas tran c4_dn_before find v(vout) at=599n
meas tran c4_dn_after find v(vout) at=649n
let qc_c4_dn_pct = 100*(-1*cint*(c4_dn_after - c4_dn_before)/(4*50e-15*cu/62.5e-15) - 1)
echo "qc_c4_dn_pct = $&qc_c4_dn_pct"
meas tran c4_up_before find v(vout) at=669n
meas tran c4_up_after find v(vout) at=719n
let qc_c4_up_pct = 100*(1*cint*(c4_up_after - c4_up_before)/(4*50e-15*cu/62.5e-15) - 1)
echo "qc_c4_up_pct = $&qc_c4_up_pct"
meas tran c7_dn_before find v(vout) at=739n
meas tran c7_dn_after find v(vout) at=789n
let qc_c7_dn_pct = 100*(-1*cint*(c7_dn_after - c7_dn_before)/(7*50e-15*cu/62.5e-15) - 1)
echo "qc_c7_dn_pct = $&qc_c7_dn_pct"
meas tran c7_up_before find v(vout) at=809n
meas tran c7_up_after find v(vout) at=859n
let qc_c7_up_pct = 100*(1*cint*(c7_up_after - c7_up_before)/(7*50e-15*cu/62.5e-15) - 1)
echo "qc_c7_up_pct = $&qc_c7_up_pct"
.endc
.end
