* kf_core with its summing node held at vcm by a metered source; each deck drives dump_rs, sign_rs
* and the code nets csel0_r, csel1_r and csel2_r

* supplies, references and the held nodes all ramp from 0 over 50 ns, so no junction is forward-biased
* at the operating point and the charge meter starts from zero
vddr vddr 0 pwl(0 0 50n {vdd})
vsum_r sum_r 0 pwl(0 0 50n 0.8)
vcm_r vcm_r 0 pwl(0 0 50n 0.8)
vrp_rs vrp_rs 0 pwl(0 0 50n 1.0)
rrp_r vrp_rs vrefp_r 50
vrn_rs vrn_rs 0 pwl(0 0 50n 0.2)
rrn_r vrn_rs vrefn_r 50

* dump and sign through kit buffers
rdump_r dump_rs dump_rb 50
rsign_r sign_rs sign_rb 50
xbdump dump_r dump_rb vddr 0 sg13g2_buf_2
xbsign sign_r sign_rb vddr 0 sg13g2_buf_2

* vout is held at the summing-node level, so only the injector moves charge; the ota is powered and
* biased, so that none of its nodes floats and drifts and couples charge into the summing node
* through its input device's gate while a packet is metered
vout_r vout_r 0 pwl(0 0 50n 0.8)
iib_r vddr ibias_r pwl(0 0 50n 20u)
xrep sum_r vout_r vout_r vcm_r vrefp_r vrefn_r dump_r sign_r csel0_r csel1_r csel2_r 0 vddr ibias_r vddr vddr 0 kf_core

* charge meter on the summing node: its current integrated on 1 pF, 1 V per pC
fq_r 0 q_r vsum_r 1
cq_r q_r 0 1p
rq_r q_r 0 1G
