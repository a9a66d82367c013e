Kaoflux packet charge and Cint for the whole-channel benches: a kf_core with its summing node on a source
.include ../cells/kf_core.spice

* run beside each whole-channel deck by scripts/chan_bench.py, which scales that deck's strobe count by
* the qc and cint written here; the core is the same netlist (extracted where it is drawn) as the channel's

.include qc_replica.inc

* one code-1 up packet at 100 ns and one down packet at 200 ns
vdump_r dump_rs 0 pwl(0 0 100n 0 100.1n {dvdd} 110n {dvdd} 110.1n 0 200n 0 200.1n {dvdd} 210n {dvdd} 210.1n 0)
vsign_r sign_rs 0 pwl(0 {dvdd} 140n {dvdd} 140.1n 0)
vcsel0_r csel0_r vddr 0
vcsel1_r csel1_r 0 0
vcsel2_r csel2_r 0 0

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
