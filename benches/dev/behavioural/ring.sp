* behavioural ring for the development loop
* f = Ictl x 14.9 GHz/mA / (1 + 0.12 band), about 985 MHz in band 3 at vmid and 550 MHz/V

.subckt ring vdd vss ictl b0 b1 b2 out vrail
rmaster vdd ictl 2k
bband band vss v='(v(b0, vss) > 0.6) + 2 * (v(b1, vss) > 0.6) + 4 * (v(b2, vss) > 0.6)'
bfreq freq_ghz vss v='(v(vdd, ictl) / 2k) * 1.488e4 / (1 + 0.12 * v(band, vss))'
aosc freq_ghz osc_d oscillator
.model oscillator d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adrive [osc_d] [out] tap
.model tap dac_bridge(out_low=0 out_high=0.8 out_undef=0.4 t_rise=30p t_fall=30p)
vrail_source vrail_raw vss dc 0.8
rrail vrail_raw vrail 1k
.ends ring
