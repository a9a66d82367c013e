.subckt kf_comparator inp inn clk ibias out vdda vss

* bias
xmbd ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; diode for the 10 ua from kf_bias
xmtail1 tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; tail 40 ua, four copies of the diode
xmtail2 tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmtail3 tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmtail4 tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* preamplifier
xmpa_p pre_n inp tail vss sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; weak inversion down to 0.5 v inputs
xmpa_n pre_p inn tail vss sg13_lv_nmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xrpa_p vdda pre_p vss rppd w=0.5u l=35u ; 0.33 v drop at 20 ua
xrpa_n vdda pre_n vss rppd w=0.5u l=35u

* isolating stage
* it keeps the reset swing of the latch inputs off pre_p and pre_n, which reach inp and inn through the gate-drain capacitance of the wide input pair
xmtailb1 tailb ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; tail 20 ua, two copies of the diode
xmtailb2 tailb ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmpb_p amp_n pre_p tailb vss sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; small gate-drain capacitance onto pre_p and pre_n
xmpb_n amp_p pre_n tailb vss sg13_lv_nmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrpb_p vdda amp_p vss rppd w=0.5u l=70u ; 0.33 v drop at 10 ua, as in the preamplifier
xrpb_n vdda amp_n vss rppd w=0.5u l=70u

* clock
xmckp clkb clk vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives the latch tail and resets
xmckn clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; resets are not urgent

* strongarm latch, evaluating while clk is low
xmsat sa_tail clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; regeneration speed at the slow corner
xmsa_p di_p amp_p sa_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as wide as the tail, small kickback into the preamplifier
xmsa_n di_n amp_n sa_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* the dummies are off while the latch evaluates and on while it resets, so they take up the gate charge
* that the input devices release on reset and return it on the falling edge
xmsd_p clkb amp_p clkb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half the input width, cancels best across the corners
xmsd_n clkb amp_n clkb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsxn_p sa_p sa_n di_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cross-coupled pairs at half the input width
xmsxn_n sa_n sa_p di_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsxp_p sa_p sa_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsxp_n sa_n sa_p vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsro_p sa_p clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; reset well within the high clock phase
xmsro_n sa_n clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsri_p di_p clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears the memory of the inner nodes
xmsri_n di_n clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sr latch
* set rises when inp is above inn. The strongarm outputs drive only two equal inverters, because a latch state
* that loads one side more than the other moves the threshold by several mV.
xmsbp_p set sa_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load
xmsbn_p set sa_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsbp_n reset sa_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsbn_n reset sa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqp1 q_mid reset vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nor latch, stacked pmos doubled
xmqp2 q qb q_mid vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqbp1 qb_mid set vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqbp2 qb q qb_mid vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output buffer
xmo1p out_b q vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small first stage on q
xmo1n out_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmo2p out out_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the wire to kf_io
xmo2n out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cparasitic_out out vss 10f

.ends kf_comparator
