* poptile top level

.subckt poptile vdd vss ref_clk pll_en cp_en force_mid band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 clk_en p0 p1 p2 p3 s0 s1 clk_out clk_div
+ div_en force_low force_high vctrl_high vctrl_low

* oscillator chain
xbias vdd vss ref_clk pll_en vrail ivtoi icpref bias
xvtoi vdd vss vctrl ivtoi ictl pll_en cp_en vtoi
xring vdd vss ictl band0 band1 band2 ring_out vrail ring
xbuffer vdd vss ring_out pll_en clk_en clk_out clk_pre clk_ret buffer

* pulse-swallow divider
xprescaler vdd vss clk_pre mc div_en pout prescaler
xcounters vdd vss pout p0 p1 p2 p3 s0 s1 div_en mc dout counters
xretime vdd vss clk_ret dout clk_div retime

* phase detector, pump and filter
xpfd vdd vss ref_clk clk_div cp_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en icpref icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl pll_en cp
xfilter vdd vss vctrl force_mid force_low force_high filter

* control window
xwindow vdd vss vctrl pll_en vctrl_high vctrl_low window

* wire loads between blocks
* the filter's capacitors fill about 0.05 mm2, so vctrl and icpref cross about 250 um of Metal2
cw_vctrl vctrl vss 40f
cw_icpref icpref vss 40f
cw_ivtoi ivtoi vss 10f
cw_ictl ictl vss 5f
cw_vrail_sense vrail vss 5f
cw_ring_out ring_out vss 3f
cw_clk_pre clk_pre vss 4f
cw_clk_ret clk_ret vss 6f
cw_mc mc vss 3f
cw_pout pout vss 4f
cw_dout dout vss 4f
cw_clk_div clk_div vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_ref_clk ref_clk vss 20f
cw_div_en div_en vss 10f
cw_force_low force_low vss 5f
cw_force_high force_high vss 5f
cw_vctrl_high vctrl_high vss 20f
cw_vctrl_low vctrl_low vss 20f

.ends poptile
