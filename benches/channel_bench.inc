* supplies, ramped from 0 over 50 ns so that the operating point is all zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* references: source decoupled by 1 nF, 50 Ohm and an ammeter at each pin
vcm_s vcm_d 0 0.8
ccm_d vcm_d 0 1n
rcm vcm_d vcm_a 50
vam_cm vcm_a vcm 0

vrp_s vrp_d 0 1.0
crp_d vrp_d 0 1n
rrp vrp_d vrp_a 50
vam_rp vrp_a vrefp 0

vrn_s vrn_d 0 0.2
crn_d vrn_d 0 1n
rrn vrn_d vrn_a 50
vam_rn vrn_a vrefn 0

vth_s vth_d 0 0.85
cth_d vth_d 0 1n
rth vth_d vth_a 50
vam_th vth_a vthh 0

vtl_s vtl_d 0 0.55
ctl_d vtl_d 0 1n
rtl vtl_d vtl_a 50
vam_tl vtl_a vthl 0

* coil: 1.6 kOhm coil, 10 MOhm off chip, returning to vcm; each deck drives its emf
rcoil coil coil_r 1.6k
rin coil_r iin_a 10Meg
vam_in iin_a iin 0
cpin iin 0 2p

* clock through 50 Ohm; each deck drives en and qsel
vclk clk_s 0 pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
rclk clk_s clk 50

xchan vdd 0 dvdd 0 iin vcm vrefp vrefn vthh vthl clk en qsel0 qsel1 qsel2 up dn rdy kf_channel
cup up 0 200f
cdn dn 0 200f
crdy rdy 0 200f

* replica core with its summing node on a bench source at vcm, for Qc
vddr vddr 0 pwl(0 0 50n {vdd})
vsum_r sum_r 0 0.8
vcm_r vcm_r 0 0.8
vrp_rs vrp_rs 0 1.0
rrp_r vrp_rs vrefp_r 50
vrn_rs vrn_rs 0 0.2
rrn_r vrn_rs vrefn_r 50
vdump_r dump_rs 0 pwl(0 0 100n 0 100.1n {dvdd} 110n {dvdd} 110.1n 0 200n 0 200.1n {dvdd} 210n {dvdd} 210.1n 0)
vsign_r sign_rs 0 pwl(0 {dvdd} 140n {dvdd} 140.1n 0)
rdump_r dump_rs dump_rb 50
rsign_r sign_rs sign_rb 50
xbdump dump_r dump_rb vddr 0 sg13g2_buf_2
xbsign sign_r sign_rb vddr 0 sg13g2_buf_2
* vout is held at the summing-node level and the ota is left unpowered, so only the injector moves charge
vout_r vout_r 0 0.8
xrep sum_r vout_r vout_r vcm_r vrefp_r vrefn_r dump_r sign_r vddr 0 0 0 vddr 0 0 vddr 0 kf_core

* charge meter on the replica's summing node: its current integrated on 1 pF
fq_r 0 q_r vsum_r 1
cq_r q_r 0 1p
rq_r q_r 0 1G

* replica Cint, for the residue correction
vcint_s cint_s 0 pwl(0 0 20n 0 20.1n 0.8)
rcint cint_s cint_a 1k
vam_cint cint_a cint_p 0
xcint cint_p 0 kf_cint
fq_cint 0 q_cint vam_cint 1
cq_cint q_cint 0 1p
rq_cint q_cint 0 1G
