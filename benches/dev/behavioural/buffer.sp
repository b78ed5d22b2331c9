* behavioural buffer for the development loop

.subckt buffer vdd vss in pll_en clk_en clk_out clk_pre clk_ret
rsense_en pll_en vss 100meg
asense [in clk_en] [in_d en_d] sense
.model sense adc_bridge(in_low=0.4 in_high=0.4 rise_delay=10p fall_delay=10p)
agate [in_d en_d] gated_d gate
.model gate d_and(rise_delay=20p fall_delay=20p)
abranch in_d branch_d branch
.model branch d_buffer(rise_delay=20p fall_delay=20p)
adrive [gated_d branch_d branch_d] [clk_out clk_pre clk_ret] full
.model full dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends buffer
