filter bench: force to vmid from either rail, on to the window ends, and the loop zero

* supply, the filters on their own source so that their current is read alone
vdd vdd 0 {vdd}
vfilter filter_vdd 0 {vdd}
vss vss 0 0

* force_mid through a kit buffer, high at 50 ns
vforce force_src 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
rforce force_src force_in 100
xforce_a force_b force_in vdd vss sg13g2_inv_1
xforce_b force_mid force_b vdd vss sg13g2_inv_1
cw_force_b force_b vss 2f
cw_force_mid force_mid vss 10f

* filter starting at vdd, with a disabled pump and the vtoi on vctrl
* The pump's unit current and the vtoi's bias come from current sources standing in for the bias.
xhigh filter_vdd vss high force_mid vss vss filter
xhigh_cp vdd vss vss vdd vss vdd vss high_icpref vss vss vss vdd vss vdd vss high vdd cp
ihigh_cp vdd high_icpref 6u
xhigh_vtoi vdd vss high high_ibias high_ictl vdd vdd vtoi
ihigh_vtoi vdd high_ibias 10u
xhigh_ring high_ictl high_ictl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
cw_high high vss 40f
cw_high_icpref high_icpref vss 40f
cw_high_ibias high_ibias vss 10f
cw_high_ictl high_ictl vss 5f

* filter starting at 0 V, loaded the same way
xlow filter_vdd vss low force_mid vss vss filter
xlow_cp vdd vss vss vdd vss vdd vss low_icpref vss vss vss vdd vss vdd vss low vdd cp
ilow_cp vdd low_icpref 6u
xlow_vtoi vdd vss low low_ibias low_ictl vdd vdd vtoi
ilow_vtoi vdd low_ibias 10u
xlow_ring low_ictl low_ictl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
cw_low low vss 40f
cw_low_icpref low_icpref vss 40f
cw_low_ibias low_ibias vss 10f
cw_low_ictl low_ictl vss 5f

* force_mid of the window-end filters, high at 50 ns through buffers of its own so that the vmid
* figures keep their drive, and force_low and force_high, high at 1 us
vends_mid ends_mid_src 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
rends_mid ends_mid_src ends_mid_in 100
xends_mid_a ends_mid_b ends_mid_in vdd vss sg13g2_inv_1
xends_mid_b ends_mid ends_mid_b vdd vss sg13g2_inv_1
cw_ends_mid_b ends_mid_b vss 2f
cw_ends_mid ends_mid vss 10f
vends ends_src 0 pulse(0 {vdd} 1u 100p 100p 10u 20u)
rends ends_src ends_in 100
xends_a ends_b ends_in vdd vss sg13g2_inv_1
xends_low force_low ends_b vdd vss sg13g2_inv_1
xends_high force_high ends_b vdd vss sg13g2_inv_1
cw_ends_b ends_b vss 4f
cw_force_low force_low vss 10f
cw_force_high force_high vss 10f

* filters forced from vmid to the window ends, starting at vdd/2
* They carry the wire load alone, because the pump and vtoi on vctrl moved their settling by 1 ns
* and their levels by microvolts at typical, and would double the cost of the run.
xend_low vdd vss end_low ends_mid force_low vss filter
xend_high vdd vss end_high ends_mid vss force_high filter
cw_end_low end_low vss 40f
cw_end_high end_high vss 40f

* filter with the force off, driven at vctrl for its admittance
xzero vdd vss zero vss vss vss filter
vzero zero_src 0 dc {vdd/2} ac 1
rzero zero_src zero 1m
cw_zero zero vss 40f

.ic v(high)={vdd} v(xhigh.c1)={vdd} v(low)=0 v(xlow.c1)=0
.ic v(end_low)={vdd/2} v(xend_low.c1)={vdd/2} v(end_high)={vdd/2} v(xend_high.c1)={vdd/2}

.control
tran 1n 2.05u 0 2n

meas tran t_force when v(force_mid)=0.6 rise=1
let last = length(time) - 1
let vmid_high = v(xhigh.c1)[last]
let vmid_low = v(xlow.c1)[last]
let within = 5m

* last passage into the 5 mV band, of C1 and of vctrl, from each rail
let level = vmid_high + within
meas tran t_high_c1 when v(xhigh.c1)=$&level fall=last
meas tran t_high_vctrl when v(high)=$&level fall=last
let level = vmid_low - within
meas tran t_low_c1 when v(xlow.c1)=$&level rise=last
meas tran t_low_vctrl when v(low)=$&level rise=last
let high = (t_high_c1 + t_high_vctrl + abs(t_high_c1 - t_high_vctrl))/2
let low = (t_low_c1 + t_low_vctrl + abs(t_low_c1 - t_low_vctrl))/2
let force_settle_us = 1e6*((high + low + abs(high - low))/2 - t_force)

* time constant from the C1 error falling from 100 mV to 10 mV
let level = vmid_high + 0.1
meas tran t_high_a when v(xhigh.c1)=$&level fall=last
let level = vmid_high + 0.01
meas tran t_high_b when v(xhigh.c1)=$&level fall=last
let level = vmid_low - 0.1
meas tran t_low_a when v(xlow.c1)=$&level rise=last
let level = vmid_low - 0.01
meas tran t_low_b when v(xlow.c1)=$&level rise=last
let tau_high = (t_high_b - t_high_a)/ln(10)
let tau_low = (t_low_b - t_low_a)/ln(10)
let force_tau_us = 1e6*(tau_high + tau_low + abs(tau_high - tau_low))/2

* supply current of one network while forced, and before
meas tran i_forced avg i(vfilter) from=1.95u to=2.05u
meas tran i_idle avg i(vfilter) from=20n to=45n
let force_current_ua = -1e6*i_forced/2
let idle_current_na = -1e9*i_idle/2

* window ends: settling from vmid, and each level against vdd b/(2a+b) and 2 vdd b/(a+2b) taken from vmid
meas tran t_ends when v(force_low)=0.6 rise=1
let level_low = v(xend_low.c1)[last]
let level_high = v(xend_high.c1)[last]
let level = level_low + within
meas tran t_end_low_c1 when v(xend_low.c1)=$&level fall=last
meas tran t_end_low_vctrl when v(end_low)=$&level fall=last
let level = level_high - within
meas tran t_end_high_c1 when v(xend_high.c1)=$&level rise=last
meas tran t_end_high_vctrl when v(end_high)=$&level rise=last
let end_low = (t_end_low_c1 + t_end_low_vctrl + abs(t_end_low_c1 - t_end_low_vctrl))/2
let end_high = (t_end_high_c1 + t_end_high_vctrl + abs(t_end_high_c1 - t_end_high_vctrl))/2
let force_ends_settle_us = 1e6*((end_low + end_high + abs(end_low - end_high))/2 - t_ends)
let supply = v(vdd)[last]
let share = vmid_high/supply
let error_low = abs(level_low - supply*share/(2 - share))
let error_high = abs(level_high - 2*supply*share/(1 + share))
let force_level_error_mv = 1e3*(error_low + error_high + abs(error_low - error_high))/2

echo force_settle_us = $&force_settle_us
echo force_tau_us = $&force_tau_us
echo force_current_ua = $&force_current_ua
echo idle_current_na = $&idle_current_na
echo vmid_v = $&vmid_high
echo force_ends_settle_us = $&force_ends_settle_us
echo force_level_error_mv = $&force_level_error_mv
echo force_low_v = $&level_low
echo force_high_v = $&level_high
.endc

* loop zero
.control
* R and C1 from the conductance at two frequencies either side of the zero, where
* 1/G = R + 1/(w^2 R C1^2) holds whatever C2 and the wire loads are
ac lin 30 100k 3meg
let top = length(frequency) - 1
let w_low = 2*pi*real(frequency[0])
let w_high = 2*pi*real(frequency[top])
let g_low = -real(i(vzero)[0])
let g_high = -real(i(vzero)[top])
let k = (1/g_low - 1/g_high)/(1/w_low^2 - 1/w_high^2)
let r = 1/g_high - k/w_high^2
let c1 = 1/sqrt(k*r)
let zero_mhz = 1e-6/(2*pi*r*c1)
let zero_r_kohm = 1e-3*r
let zero_c1_pf = 1e12*c1
* the design zero: 9.4 kohm and 56 pF
let zero_error_pct = 100*abs(zero_mhz/(1e-6/(2*pi*9.4e3*56e-12)) - 1)
echo zero_r_kohm = $&zero_r_kohm
echo zero_c1_pf = $&zero_c1_pf
echo zero_mhz = $&zero_mhz
* the fit is posed only for a zero between the two frequencies
if zero_mhz > 0.1
  if zero_mhz < 3
    echo zero_error_pct = $&zero_error_pct
  end
end
.endc

.end
