* behavioural tri-state PFD for the development loop, 200 ps reset

.subckt pfd vdd vss ref div cp_en up upb dn dnb
asense [ref div cp_en] [ref_d div_d en_d] sense
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
ahigh high_d one
.model one d_pullup
aup high_d ref_d null_d reset_d up_d upb_d flop
adn high_d div_d null_d reset_d dn_d dnb_d flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
anull null_d zero
.model zero d_pulldown
aboth [up_d dn_d] both_d both
.model both d_and(rise_delay=200p fall_delay=20p)
aen en_d enb_d invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
areset [both_d enb_d] reset_d either
.model either d_or(rise_delay=10p fall_delay=10p)
adrive [up_d upb_d dn_d dnb_d] [up upb dn dnb] full
.model full dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends pfd
