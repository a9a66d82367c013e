.subckt kf_cint plus minus
xc plus minus cap_cmim w=36.46u l=36.46u ; 2 pf
.ends kf_cint

.subckt kf_core iin vo vout vcm vrefp vrefn dump sign csel0 csel1 csel2 int_rst pwr_on ibias vdda vdd vss

* integrator
xota iin vcm vo ibias vdda vdd vss kf_ota
xc_int iin vout kf_cint ; bottom plate on the driven side

* reset switch drivers, on while int_rst and pwr_on
xp_rst_nand_a rst_b int_rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xp_rst_nand_b rst_b pwr_on vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xn_rst_nand_a rst_b int_rst rst_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xn_rst_nand_b rst_mid pwr_on vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 ; series pair, off in power-down
xp_rst_inv rst rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; off in power-down, narrow for leakage
xn_rst_inv rst rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06

* reset switch, n-well on vdd
xp_rst vout rst_b iin vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 ; about 20 kohm, so cint keeps the reset loop at the integrator margin
xn_rst vout rst iin vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; conducts only with vout well below vcm, small for power-down leakage

* charge injector
xinj iin vcm vrefp vrefn dump sign csel0 csel1 csel2 pwr_on vdd vss kf_injector

.ends kf_core
