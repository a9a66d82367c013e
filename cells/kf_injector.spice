.subckt kf_injector_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width, off in power-down
.ends kf_injector_inv

.subckt kf_injector_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; weak pull-up sets the non-overlap gap
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
.ends kf_injector_slow

.subckt kf_injector_late a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=2.4u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; weaker still, holds the dump open about 3 ns at slow
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
.ends kf_injector_late

.subckt kf_injector_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 ; series pair, low leakage
.ends kf_injector_nand2

.subckt kf_injector_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06
xpc y c vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06
xna y a mid1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xnb mid1 b mid2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xnc mid2 c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; three in series
.ends kf_injector_nand3

.subckt kf_injector_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width, off in power-down
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width
.ends kf_injector_nor2

.subckt kf_injector_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=6.12e-13 as=6.12e-13 pd=4.28e-06 ps=4.28e-06
xpb mid2 b mid1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=6.12e-13 as=6.12e-13 pd=4.28e-06 ps=4.28e-06
xpc y c mid2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=6.12e-13 as=6.12e-13 pd=4.28e-06 ps=4.28e-06
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width
xnc y c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width
.ends kf_injector_nor3

.subckt kf_injector_aoi21 a1 a2 b y vdd vss
xpa1 mid a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
xpa2 mid a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
xpb1 pmid b mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 ; off in power-down, so two in series
xpb2 y b pmid vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
xna1 y a1 nmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xna2 nmid a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 ; minimum width, on in power-down
.ends kf_injector_aoi21

.subckt kf_injector_unit plus minus
xc plus minus cap_cmim w=6.375u l=6.375u ; with the 0.57 fF of drawn fringe between the plates, 62.5 fF and 50 fC on the 0.8 V step
.ends kf_injector_unit

.subckt kf_injector sum vcm vrefp vrefn dump sign csel0 csel1 csel2 pwr_on vdd vss

* power-down
xi_pd pwr_on pd vdd vss kf_injector_inv

* top-plate phases, break before make
xi_dumpb dump dumpb_late vdd vss kf_injector_late ; slow rise keeps the top plates on the summing node into the precharge period
xi_dumpb2 dumpb_late dumpb_n vdd vss kf_injector_inv
xi_dumpb3 dumpb_n dumpb vdd vss kf_injector_inv ; squares the late edge, so the top-plate switches still turn off fast
xg_son dumpb von_late son vdd vss kf_injector_nor2
xg_von dump son_late von vdd vss kf_injector_nor2
xd_son1 son son_d1 vdd vss kf_injector_slow
xd_son2 son_d1 son_late vdd vss kf_injector_inv
xd_von1 von von_d1 vdd vss kf_injector_slow
xd_von2 von_d1 von_late vdd vss kf_injector_inv

* bottom plates move once the top plate is on sum (dump) or on vcm (precharge)
xl_set von dump_qb dump_q vdd vss kf_injector_nor2
xl_reset son dump_q dump_qb vdd vss kf_injector_nor2
xd_bot1 dump_q dump_qd vdd vss kf_injector_inv
xd_bot2 dump_qd dumpd vdd vss kf_injector_inv

* bottom level, sign xor dumpd, held high in power-down to stack the off nmos
xx_1 sign dumpd x_n vdd vss kf_injector_nand2
xx_2 sign x_n x_a vdd vss kf_injector_nand2
xx_3 dumpd x_n x_b vdd vss kf_injector_nand2
xx_4 x_a x_b pwr_on high vdd vss kf_injector_nand3

* bit 0
xi_cselb0 csel0 cselb0 vdd vss kf_injector_inv
xg_sum0 son csel0 pd gsum0 vdd vss kf_injector_aoi21
xg_vcm0 von cselb0 pd gvcm0 vdd vss kf_injector_nor3
xi_sumb0 gsum0 gsumb0 vdd vss kf_injector_inv
xi_vcmb0 gvcm0 gvcmb0 vdd vss kf_injector_inv
xg_p0 pwr_on csel0 high gp0 vdd vss kf_injector_nand3
xg_n0 csel0 high pd gn0 vdd vss kf_injector_aoi21
xp_ref0 bot0 gp0 vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; 2 um a unit
xn_ref0 bot0 gn0 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 ; 1 um a unit
xp_sum0 top0 gsum0 sum vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 ; 1.5 um a unit
xp_sum_dt0 top0 gsumb0 top0 vdd sg13_lv_pmos w=0.73u l=0.13u ng=1 ad=2.482e-13 as=2.482e-13 pd=2.14e-06 ps=2.14e-06 ; top-side dummy, trimmed against the vcm dummy
xp_sum_ds0 sum gsumb0 sum vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 ; half-size dummy
xp_vcm0 top0 gvcm0 vcm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 ; matches p_sum
xp_vcm_dt0 top0 gvcmb0 top0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 ; half-size dummy
xc_b0u0 top0 bot0 kf_injector_unit

* bit 1
xi_cselb1 csel1 cselb1 vdd vss kf_injector_inv
xg_sum1 son csel1 pd gsum1 vdd vss kf_injector_aoi21
xg_vcm1 von cselb1 pd gvcm1 vdd vss kf_injector_nor3
xi_sumb1 gsum1 gsumb1 vdd vss kf_injector_inv
xi_vcmb1 gvcm1 gvcmb1 vdd vss kf_injector_inv
xg_p1 pwr_on csel1 high gp1 vdd vss kf_injector_nand3
xg_n1 csel1 high pd gn1 vdd vss kf_injector_aoi21
xp_ref1 bot1 gp1 vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 ; 2 um a unit
xn_ref1 bot1 gn1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 ; 1 um a unit
xp_sum1 top1 gsum1 sum vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.7e-13 as=1.02e-12 pd=3.76e-06 ps=7.36e-06 ; 1.5 um a unit
xp_sum_dt1 top1 gsumb1 top1 vdd sg13_lv_pmos w=1.46u l=0.13u ng=2 ad=2.774e-13 as=4.964e-13 pd=2.22e-06 ps=4.28e-06 ; top-side dummy, trimmed against the vcm dummy
xp_sum_ds1 sum gsumb1 sum vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=2.85e-13 as=5.1e-13 pd=2.26e-06 ps=4.36e-06 ; half-size dummy
xp_vcm1 top1 gvcm1 vcm vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.7e-13 as=1.02e-12 pd=3.76e-06 ps=7.36e-06 ; matches p_sum
xp_vcm_dt1 top1 gvcmb1 top1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=2.85e-13 as=5.1e-13 pd=2.26e-06 ps=4.36e-06 ; half-size dummy
xc_b1u0 top1 bot1 kf_injector_unit
xc_b1u1 top1 bot1 kf_injector_unit

* bit 2
xi_cselb2 csel2 cselb2 vdd vss kf_injector_inv
xg_sum2 son csel2 pd gsum2 vdd vss kf_injector_aoi21
xg_vcm2 von cselb2 pd gvcm2 vdd vss kf_injector_nor3
xi_sumb2 gsum2 gsumb2 vdd vss kf_injector_inv
xi_vcmb2 gvcm2 gvcmb2 vdd vss kf_injector_inv
xg_p2 pwr_on csel2 high gp2 vdd vss kf_injector_nand3
xg_n2 csel2 high pd gn2 vdd vss kf_injector_aoi21
xp_ref2 bot2 gp2 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05 ; 2 um a unit
xn_ref2 bot2 gn2 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06 ; 1 um a unit
xp_sum2 top2 gsum2 sum vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05 ; 1.5 um a unit
xp_sum_dt2 top2 gsumb2 top2 vdd sg13_lv_pmos w=2.92u l=0.13u ng=4 ad=5.548e-13 as=7.738e-13 pd=4.44e-06 ps=6.5e-06 ; top-side dummy, trimmed against the vcm dummy
xp_sum_ds2 sum gsumb2 sum vdd sg13_lv_pmos w=3u l=0.13u ng=4 ad=5.7e-13 as=7.95e-13 pd=4.52e-06 ps=6.62e-06 ; half-size dummy
xp_vcm2 top2 gvcm2 vcm vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05 ; matches p_sum
xp_vcm_dt2 top2 gvcmb2 top2 vdd sg13_lv_pmos w=3u l=0.13u ng=4 ad=5.7e-13 as=7.95e-13 pd=4.52e-06 ps=6.62e-06 ; half-size dummy
xc_b2u0 top2 bot2 kf_injector_unit
xc_b2u1 top2 bot2 kf_injector_unit
xc_b2u2 top2 bot2 kf_injector_unit
xc_b2u3 top2 bot2 kf_injector_unit

* dummy units
xc_dummy0 vss vss kf_injector_unit
xc_dummy1 vss vss kf_injector_unit

* reference decoupling
xc_dec_refp vrefp vss cap_cmim w=50u l=50u
xc_dec_refn vrefn vss cap_cmim w=50u l=50u
xc_dec_vcm vcm vss cap_cmim w=36u l=36u

.ends kf_injector
