Kaoflux packet charge of every code and sign for the model: a kf_core with its summing node on a source
.include ../cells/kf_core.spice

.include qc_replica.inc

* one up packet and one down packet at each code from 1 to 7, 100 ns apart, the code through kit buffers
vdump_r dump_rs 0 pwl(0 0 100n 0 100.1n {dvdd} 110n {dvdd} 110.1n 0 200n 0 200.1n {dvdd} 210n {dvdd} 210.1n 0 300n 0 300.1n {dvdd} 310n {dvdd} 310.1n 0 400n 0 400.1n {dvdd} 410n {dvdd} 410.1n 0 500n 0 500.1n {dvdd} 510n {dvdd} 510.1n 0 600n 0 600.1n {dvdd} 610n {dvdd} 610.1n 0 700n 0 700.1n {dvdd} 710n {dvdd} 710.1n 0 800n 0 800.1n {dvdd} 810n {dvdd} 810.1n 0 900n 0 900.1n {dvdd} 910n {dvdd} 910.1n 0 1000n 0 1000.1n {dvdd} 1010n {dvdd} 1010.1n 0 1100n 0 1100.1n {dvdd} 1110n {dvdd} 1110.1n 0 1200n 0 1200.1n {dvdd} 1210n {dvdd} 1210.1n 0 1300n 0 1300.1n {dvdd} 1310n {dvdd} 1310.1n 0 1400n 0 1400.1n {dvdd} 1410n {dvdd} 1410.1n 0)
vsign_r sign_rs 0 pwl(0 {dvdd} 140n {dvdd} 140.1n 0 240n 0 240.1n {dvdd} 340n {dvdd} 340.1n 0 440n 0 440.1n {dvdd} 540n {dvdd} 540.1n 0 640n 0 640.1n {dvdd} 740n {dvdd} 740.1n 0 840n 0 840.1n {dvdd} 940n {dvdd} 940.1n 0 1040n 0 1040.1n {dvdd} 1140n {dvdd} 1140.1n 0 1240n 0 1240.1n {dvdd} 1340n {dvdd} 1340.1n 0 1440n 0 1440.1n {dvdd})
vcsel0 csel0_s 0 pwl(0 0 50n 0 50.1n {dvdd} 250n {dvdd} 250.1n 0 450n 0 450.1n {dvdd} 650n {dvdd} 650.1n 0 850n 0 850.1n {dvdd} 1050n {dvdd} 1050.1n 0 1250n 0 1250.1n {dvdd})
vcsel1 csel1_s 0 pwl(0 0 50n 0 50.1n 0 250n 0 250.1n {dvdd} 450n {dvdd} 450.1n {dvdd} 650n {dvdd} 650.1n 0 850n 0 850.1n 0 1050n 0 1050.1n {dvdd} 1250n {dvdd} 1250.1n {dvdd})
vcsel2 csel2_s 0 pwl(0 0 50n 0 50.1n 0 250n 0 250.1n 0 450n 0 450.1n 0 650n 0 650.1n {dvdd} 850n {dvdd} 850.1n {dvdd} 1050n {dvdd} 1050.1n {dvdd} 1250n {dvdd} 1250.1n {dvdd})
rcsel0 csel0_s csel0_b 50
rcsel1 csel1_s csel1_b 50
rcsel2 csel2_s csel2_b 50
xbcsel0 csel0_r csel0_b vddr 0 sg13g2_buf_2
xbcsel1 csel1_r csel1_b vddr 0 sg13g2_buf_2
xbcsel2 csel2_r csel2_b vddr 0 sg13g2_buf_2

.option method=gear

.control
save v(q_r)
tran 0.2n 1450n 0 0.2n

* an up packet draws charge out of the summing node
meas tran q0_up1 find v(q_r) at=99n
meas tran q1_up1 find v(q_r) at=130n
let qc_up_1_ff = -(q1_up1-q0_up1)*1e3
echo "qc_up_1_ff = $&qc_up_1_ff"
meas tran q0_dn1 find v(q_r) at=199n
meas tran q1_dn1 find v(q_r) at=230n
let qc_dn_1_ff = (q1_dn1-q0_dn1)*1e3
echo "qc_dn_1_ff = $&qc_dn_1_ff"
meas tran q0_up2 find v(q_r) at=299n
meas tran q1_up2 find v(q_r) at=330n
let qc_up_2_ff = -(q1_up2-q0_up2)*1e3
echo "qc_up_2_ff = $&qc_up_2_ff"
meas tran q0_dn2 find v(q_r) at=399n
meas tran q1_dn2 find v(q_r) at=430n
let qc_dn_2_ff = (q1_dn2-q0_dn2)*1e3
echo "qc_dn_2_ff = $&qc_dn_2_ff"
meas tran q0_up3 find v(q_r) at=499n
meas tran q1_up3 find v(q_r) at=530n
let qc_up_3_ff = -(q1_up3-q0_up3)*1e3
echo "qc_up_3_ff = $&qc_up_3_ff"
meas tran q0_dn3 find v(q_r) at=599n
meas tran q1_dn3 find v(q_r) at=630n
let qc_dn_3_ff = (q1_dn3-q0_dn3)*1e3
echo "qc_dn_3_ff = $&qc_dn_3_ff"
meas tran q0_up4 find v(q_r) at=699n
meas tran q1_up4 find v(q_r) at=730n
let qc_up_4_ff = -(q1_up4-q0_up4)*1e3
echo "qc_up_4_ff = $&qc_up_4_ff"
meas tran q0_dn4 find v(q_r) at=799n
meas tran q1_dn4 find v(q_r) at=830n
let qc_dn_4_ff = (q1_dn4-q0_dn4)*1e3
echo "qc_dn_4_ff = $&qc_dn_4_ff"
meas tran q0_up5 find v(q_r) at=899n
meas tran q1_up5 find v(q_r) at=930n
let qc_up_5_ff = -(q1_up5-q0_up5)*1e3
echo "qc_up_5_ff = $&qc_up_5_ff"
meas tran q0_dn5 find v(q_r) at=999n
meas tran q1_dn5 find v(q_r) at=1030n
let qc_dn_5_ff = (q1_dn5-q0_dn5)*1e3
echo "qc_dn_5_ff = $&qc_dn_5_ff"
meas tran q0_up6 find v(q_r) at=1099n
meas tran q1_up6 find v(q_r) at=1130n
let qc_up_6_ff = -(q1_up6-q0_up6)*1e3
echo "qc_up_6_ff = $&qc_up_6_ff"
meas tran q0_dn6 find v(q_r) at=1199n
meas tran q1_dn6 find v(q_r) at=1230n
let qc_dn_6_ff = (q1_dn6-q0_dn6)*1e3
echo "qc_dn_6_ff = $&qc_dn_6_ff"
meas tran q0_up7 find v(q_r) at=1299n
meas tran q1_up7 find v(q_r) at=1330n
let qc_up_7_ff = -(q1_up7-q0_up7)*1e3
echo "qc_up_7_ff = $&qc_up_7_ff"
meas tran q0_dn7 find v(q_r) at=1399n
meas tran q1_dn7 find v(q_r) at=1430n
let qc_dn_7_ff = (q1_dn7-q0_dn7)*1e3
echo "qc_dn_7_ff = $&qc_dn_7_ff"
.endc
.end
