.subckt kf_ota inn inp out ibias vdda vdd vss

* bias mirror
xn_bias ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05 ; diode for the 20 ua from kf_bias
xn_tail tail ibias vss vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 ; 4x, 80 ua tail
xn_sink out ibias vss vss sg13_lv_nmos w=90u l=1u ng=18 ad=1.71e-11 as=1.86e-11 pd=9.684e-05 ps=0.0001074 ; 18x, sinks the 220 ua packet peak at slow

* input pair
xn_inn mirror inn tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=9.5e-12 as=1.1e-11 pd=5.38e-05 ps=6.44e-05 ; 100 um2 each for 0.55 mv pair sigma
xn_inp first inp tail vss sg13_lv_nmos w=50u l=2u ng=10 ad=9.5e-12 as=1.1e-11 pd=5.38e-05 ps=6.44e-05 ; matches n_inn

* mirror load
xp_mirror mirror mirror vdda vdda sg13_lv_pmos w=50u l=0.5u ng=5 ad=1.1e-11 as=1.1e-11 pd=6.22e-05 ps=6.22e-05 ; vsg near 0.43 v at 40 ua, short for a high mirror pole
xp_load first mirror vdda vdda sg13_lv_pmos w=50u l=0.5u ng=5 ad=1.1e-11 as=1.1e-11 pd=6.22e-05 ps=6.22e-05 ; matches p_mirror

* second stage
xp_out out first vdda vdd sg13_lv_pmos w=440u l=0.3u ng=40 ad=8.36e-11 as=8.69e-11 pd=0.0004552 ps=0.0004778 ; balances the mirror near typical, short for low gate load, n-well on vdd as its drain is vout

* miller compensation
xc_comp first zero cap_cmim w=15u l=15u ; about 0.34 pf
xr_zero zero out vss rppd w=1u l=12.0u ; about 3 kohm, left-half-plane zero near the output pole
.ends kf_ota
