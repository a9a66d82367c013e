.subckt kf_bias vdd pwr_on vdda ibias_ota ibias_cmph ibias_cmpl vss

* header and its driver
xmhdrp hdr_gate pwr_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the header off, no speed needed
xmhdrn1 hdr_gate pwr_on hdr_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two in series, off across vdd in power-down, still turns the header on in 2 ns
xmhdrn2 hdr_mid pwr_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhdr vdda hdr_gate vdd vdd sg13_lv_pmos w=440u l=0.2u ng=4 ad=83.6p as=116.6p pd=441.5u ps=662.1u ; 25 ohm at the slow corner, wide fingers at l 0.2 leak least

* vdda decoupling
xmdec1 vss vdda vss vss sg13_lv_nmos w=20u l=10u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; about 10 pf in all
xmdec2 vss vdda vss vss sg13_lv_nmos w=20u l=10u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmdec3 vss vdda vss vss sg13_lv_nmos w=20u l=10u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmdec4 vss vdda vss vss sg13_lv_nmos w=20u l=10u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* beta multiplier
xmpd pb pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; unit of every output copy, long for output resistance
xmpm nb pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmnd nb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; weak inversion at 10 ua
xmnk1 pb nb rs vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; k = 4, repeated for matching
xmnk2 pb nb rs vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmnk3 pb nb rs vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmnk4 pb nb rs vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrb rs vss vss rppd w=1u l=26u ; sets 10 ua at typical

* start-up
* sy is cleared in power-down and charged to vdda by a copy of the core current once the core runs.
* msu then injects into nb only until the core has started, and the start-up draws no current afterwards.
xmsu nb sy vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only has to lift nb off ground
xmsc sy pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a fifth of the core current charges sy
xmsr sy hdr_gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, only clears sy
xmscap vss sy vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; keeps sy low while vdda rises

* outputs
xmota1 ibias_ota pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; two units for 20 ua
xmota2 ibias_ota pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmcmph ibias_cmph pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; one unit each for 10 ua
xmcmpl ibias_cmpl pb vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends kf_bias
