Kaoflux packet charge and Cint for the whole-channel benches: a kf_core with its summing node on a source
.include ../cells/kf_core.spice

* run beside each whole-channel deck by scripts/chan_bench.py, which scales that deck's strobe count by
* the qc and cint written here; the core is the same netlist (extracted where it is drawn) as the channel's

* supplies, references and the held nodes all ramp from 0 over 50 ns, so no junction is forward-biased
* at the operating point and the charge meters start from zero
vddr vddr 0 pwl(0 0 50n {vdd})
vsum_r sum_r 0 pwl(0 0 50n 0.8)
vcm_r vcm_r 0 pwl(0 0 50n 0.8)
vrp_rs vrp_rs 0 pwl(0 0 50n 1.0)
rrp_r vrp_rs vrefp_r 50
vrn_rs vrn_rs 0 pwl(0 0 50n 0.2)
rrn_r vrn_rs vrefn_r 50

* one code-1 up packet at 100 ns and one down packet at 200 ns, through kit buffers
vdump_r dump_rs 0 pwl(0 0 100n 0 100.1n {dvdd} 110n {dvdd} 110.1n 0 200n 0 200.1n {dvdd} 210n {dvdd} 210.1n 0)
vsign_r sign_rs 0 pwl(0 {dvdd} 140n {dvdd} 140.1n 0)
rdump_r dump_rs dump_rb 50
rsign_r sign_rs sign_rb 50
xbdump dump_r dump_rb vddr 0 sg13g2_buf_2
xbsign sign_r sign_rb vddr 0 sg13g2_buf_2

* vout is held at the summing-node level, so only the injector moves charge; the ota is powered and
* biased, so that none of its nodes floats and drifts and couples charge into the summing node
* through its input device's gate while a packet is metered
vout_r vout_r 0 pwl(0 0 50n 0.8)
iib_r vddr ibias_r pwl(0 0 50n 20u)
xrep sum_r vout_r vout_r vcm_r vrefp_r vrefn_r dump_r sign_r vddr 0 0 0 vddr ibias_r vddr vddr 0 kf_core

* charge meter on the summing node: its current integrated on 1 pF, 1 V per pC
fq_r 0 q_r vsum_r 1
cq_r q_r 0 1p
rq_r q_r 0 1G

* Cint, for the residue correction, from its charge at a 0.8 V step
vcint_s cint_s 0 pwl(0 0 20n 0 20.1n 0.8)
rcint cint_s cint_a 1k
vam_cint cint_a cint_p 0
xcint cint_p 0 kf_cint
fq_cint 0 q_cint vam_cint 1
cq_cint q_cint 0 1p
rq_cint q_cint 0 1G

.option method=gear

.control
save v(q_r) v(q_cint)
tran 0.2n 250n 0 0.2n

* an up packet draws charge out of the summing node
meas tran q_up0 find v(q_r) at=99n
meas tran q_up1 find v(q_r) at=130n
meas tran q_dn0 find v(q_r) at=199n
meas tran q_dn1 find v(q_r) at=230n
let qc_up_ff = -(q_up1-q_up0)*1e3
let qc_dn_ff = (q_dn1-q_dn0)*1e3
let qc = (qc_up_ff+qc_dn_ff)/2*1e-15
echo "qc_up_ff = $&qc_up_ff"
echo "qc_dn_ff = $&qc_dn_ff"

meas tran q_cint0 find v(q_cint) at=19n
meas tran q_cint1 find v(q_cint) at=200n
let cint = (q_cint1-q_cint0)*1e-12/0.8
let cint_pf = cint*1e12
echo "cint_pf = $&cint_pf"

echo "qc $&qc" > chan_qc.scalars
echo "cint $&cint" >> chan_qc.scalars
.endc
.end
