.subckt kf_io en clk up_i dn_i rdy_i cmp_hi_a cmp_lo_a pwr_on en_o clk_o up dn rdy cmp_hi cmp_lo dvdd dvss

* enable
xmen1p en_b en dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ; kit inverter size
xmen1n en_b en dvss dvss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmen2p en_o en_b dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmen2n en_o en_b dvss dvss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* clock tree root
xmclk1p clk_b clk dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one fan-out of four ahead of the root
xmclk1n clk_b clk dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmclk2p clk_o clk_b dvdd dvdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; kf_ctrl clock pins and two comparator clock inputs, about 150 ff
xmclk2n clk_o clk_b dvss dvss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* output drivers
xmup1p up_b up_i dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; light load on the flip-flop output
xmup1n up_b up_i dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmup2p up up_b dvdd dvdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u ; 200 ff pin load, edges under 250 ps at the slow corner
xmup2n up up_b dvss dvss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmdn1p dn_b dn_i dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdn1n dn_b dn_i dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdn2p dn dn_b dvdd dvdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xmdn2n dn dn_b dvss dvss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmrdy1p rdy_b rdy_i dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmrdy1n rdy_b rdy_i dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrdy2p rdy rdy_b dvdd dvdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xmrdy2n rdy rdy_b dvss dvss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* comparator outputs into dvdd
xmcmphi1p cmp_hi_b cmp_hi_a dvdd dvdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; small load on the comparator output
xmcmphi1n cmp_hi_b cmp_hi_a dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcmphi2p cmp_hi cmp_hi_b dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one flip-flop input and its wire
xmcmphi2n cmp_hi cmp_hi_b dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcmplo1p cmp_lo_b cmp_lo_a dvdd dvdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmcmplo1n cmp_lo_b cmp_lo_a dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcmplo2p cmp_lo cmp_lo_b dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmcmplo2n cmp_lo cmp_lo_b dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clamps while vdda is off
xmpwrp pwr_off pwr_on dvdd dvdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; gates two clamps only
xmpwrn pwr_off pwr_on dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmclamp_hi cmp_hi_a pwr_off dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; only holds an undriven node
xmclamp_lo cmp_lo_a pwr_off dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends kf_io
