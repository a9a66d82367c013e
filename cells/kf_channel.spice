.subckt kf_channel vdd vss dvdd dvss iin vcm vrefp vrefn vthh vthl clk en qsel0 qsel1 qsel2 up dn rdy

* bias and analog supply header
xbias vdd pwr_on vdda ibias_ota ibias_cmph ibias_cmpl vss kf_bias

* integrator, reset switch and injector; the OTA output joins vout here
xcore iin vout vout vcm vrefp vrefn dump sign csel0 csel1 csel2 int_rst pwr_on ibias_ota vdda vdd vss kf_core

* window comparators
xcmph vout vthh clk_o ibias_cmph cmp_hi_a vdda vss kf_comparator
xcmpl vthl vout clk_o ibias_cmpl cmp_lo_a vdda vss kf_comparator

* pins and level clamps
xio en clk up_i dn_i rdy_i cmp_hi_a cmp_lo_a pwr_on en_o clk_o up dn rdy cmp_hi cmp_lo dvdd dvss kf_io

* conversion control, synthesised onto sg13g2_stdcell
xctrl clk_o en_o qsel0 qsel1 qsel2 cmp_hi cmp_lo pwr_on int_rst dump sign csel0 csel1 csel2 up_i dn_i rdy_i dvdd dvss kf_ctrl

* wire loads
cparasitic_vout vout vss 15f
cparasitic_clk_o clk_o dvss 30f
cparasitic_dump dump dvss 10f
cparasitic_sign sign dvss 10f
cparasitic_pwr_on pwr_on dvss 20f
cparasitic_ibias_ota ibias_ota vss 10f
cparasitic_ibias_cmph ibias_cmph vss 10f
cparasitic_ibias_cmpl ibias_cmpl vss 10f
.ends kf_channel
