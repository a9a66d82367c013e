* supplies and every bench reference ramp together over 50 ns from vstart times their level, which
* each deck sets: 0 gives an all-zero operating point in which no pin forward-biases a junction into
* an unpowered well, 1 starts from the operating point with everything up
vvdd vdd 0 pwl(0 {vstart*vdd} 50n {vdd})
vdvdd dvdd 0 pwl(0 {vstart*dvdd} 50n {dvdd})

* references: source decoupled by 1 nF, 50 Ohm and an ammeter at each pin
vcm_s vcm_d 0 pwl(0 {vstart*0.8} 50n 0.8)
ccm_d vcm_d 0 1n
rcm vcm_d vcm_a 50
vam_cm vcm_a vcm 0

vrp_s vrp_d 0 pwl(0 {vstart*1.0} 50n 1.0)
crp_d vrp_d 0 1n
rrp vrp_d vrp_a 50
vam_rp vrp_a vrefp 0

vrn_s vrn_d 0 pwl(0 {vstart*0.2} 50n 0.2)
crn_d vrn_d 0 1n
rrn vrn_d vrn_a 50
vam_rn vrn_a vrefn 0

vth_s vth_d 0 pwl(0 {vstart*0.85} 50n 0.85)
cth_d vth_d 0 1n
rth vth_d vth_a 50
vam_th vth_a vthh 0

vtl_s vtl_d 0 pwl(0 {vstart*0.55} 50n 0.55)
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
