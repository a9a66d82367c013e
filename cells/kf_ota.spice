.subckt kf_ota inn inp out ibias vdda vdd vss

* bias mirror
xn_bias ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05 ; diode for the 20 ua from kf_bias
xn_tail tail ibias vss vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 ; 4x, 80 ua tail
xn_sink out ibias vss vss sg13_lv_nmos w=90u l=1u ng=18 ad=1.71e-11 as=1.86e-11 pd=9.684e-05 ps=0.0001074 ; 18x, sinks the 220 ua packet peak at slow
xn_pbias pbias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05 ; 1x, 20 ua into the source diode
xn_cpbias pcas ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 ; about 10 ua for the pmos cascode level

* pmos source level
xp_pbias pbias pbias vdda vdda sg13_lv_pmos w=40u l=1u ng=4 ad=7.6e-12 as=1.06e-11 pd=4.152e-05 ps=6.212e-05 ; unit of the fold sources at 20 ua
xp_ncbias ncas pbias vdda vdda sg13_lv_pmos w=20u l=1u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 ; 10 ua for the nmos cascode level

* pmos cascode level, a triode replica of the sources under a replica of the cascodes
xp_cbias_top pcas_mid pcas vdda vdda sg13_lv_pmos w=8u l=3u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05 ; long, sets the source drop near 0.2 v
xp_cbias pcas pcas pcas_mid vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05 ; half a cascode at half its current

* nmos cascode level, the same arrangement
xn_cbias ncas ncas ncas_mid vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 ; half a cascode at half its current
xn_cbias_bot ncas_mid ncas vss vss sg13_lv_nmos w=2u l=3u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 ; long, sets the mirror drop near 0.2 v

* input pair
xn_inn fold_n inn tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=9.5e-12 as=1.1e-11 pd=5.38e-05 ps=6.44e-05 ; 100 um2 each for the pair share of the offset
xn_inp fold_p inp tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=9.5e-12 as=1.1e-11 pd=5.38e-05 ps=6.44e-05 ; matches n_inn

* fold sources, 60 ua each
xp_src_n fold_n pbias vdda vdda sg13_lv_pmos w=120u l=1u ng=12 ad=2.28e-11 as=2.58e-11 pd=0.0001246 ps=0.0001452 ; 3x, wide so it keeps saturation at 0.2 v
xp_src_p fold_p pbias vdda vdda sg13_lv_pmos w=120u l=1u ng=12 ad=2.28e-11 as=2.58e-11 pd=0.0001246 ps=0.0001452 ; matches p_src_n

* pmos cascodes, 20 ua each
xp_cas_n mirror pcas fold_n vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 ; short for a high fold pole
xp_cas_p first pcas fold_p vdda sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 ; matches p_cas_n

* cascoded nmos mirror
xn_cas_n mirror ncas mirror_low vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 ; cascode of the mirror input
xn_cas_p first ncas first_low vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 ; matches n_cas_n
xn_load_n mirror_low mirror vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 ; 16 um2, strongly inverted for a small offset share at a light mirror node
xn_load_p first_low mirror vss vss sg13_lv_nmos w=7.86u l=2u ng=2 ad=1.493e-12 as=2.672e-12 pd=8.62e-06 ps=1.708e-05 ; 1.75% under n_load_n, cancels the systematic offset that first, far above mirror, leaves

* second stage
xp_out out first vdda vdd sg13_lv_pmos w=440u l=0.3u ng=40 ad=8.36e-11 as=8.69e-11 pd=0.0004552 ps=0.0004778 ; short for low gate load, n-well on vdd as its drain is vout

* miller compensation
xc_comp first zero cap_cmim w=19.5u l=19.5u ; about 0.57 pf, keeps the crossover below the fold and mirror poles
xr_zero zero out vss rppd w=1u l=18.0u ; about 4.5 kohm, left-half-plane zero just above the loop crossover
.ends kf_ota

