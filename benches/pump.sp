pump bench: pfd, charge pump and loop filter

* supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
ven cp_en 0 {vdd}
vforce force_mid 0 0

* reference and divider clocks, in phase
vref refsrc 0 pulse(0 {vdd} 2n 70p 70p 12.43n 25n)
rref refsrc refin 100
xrefa refb refin vdd vss sg13g2_inv_1
xrefb ref refb vdd vss sg13g2_inv_2
vdiv divsrc 0 pulse(0 {vdd} 2n 70p 70p 12.43n 25n)
rdiv divsrc divin 100
xdiva divb divin vdd vss sg13g2_inv_1
xdivb div divb vdd vss sg13g2_inv_2
cw_ref ref vss 20f
cw_div div vss 20f

* pfd, pump at code 40 and filter
* icpref comes from a current source standing in for the bias, into the pump's own diode.
iref vdd icpref 6u
xpfd vdd vss ref div cp_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en icpref vss vss vss hi vss hi vss vctrl vdd cp
xfilter vdd vss vctrl force_mid force_mid force_mid filter
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl vctrl vss 40f
cw_icpref icpref vss 40f
.ic v(vctrl)=0.6 v(xfilter.c1)=0.6

* held pump
* The switch inputs are static levels and out is forced across the window, 0.35 V to vdd - 0.35 V,
* with a filter of its own on the same node so that its leakage is counted.
iheld vdd hicpref 6u
vhup hup 0 0
vhupb hupb 0 0
vhdn hdn 0 0
vhdnb hdnb 0 0
vhen hen 0 0
vhb0 hb0 0 0
vhb1 hb1 0 0
vhb2 hb2 0 0
vhb3 hb3 0 0
vhb4 hb4 0 0
vhb5 hb5 0 0
vhb6 hb6 0 0
xheld vdd vss hup hupb hdn hdnb hen hicpref hb0 hb1 hb2 hb3 hb4 hb5 hb6 hout vdd cp
xhfilter vdd vss hout force_mid force_mid force_mid filter
vsweep sweep 0 0
rsweep sweep vss 1meg
eforce fspan 0 sweep 0 {vdd-0.7}
vfloor hforce fspan 0.35
vmheld hforce hout 0
cw_hicpref hicpref vss 40f

.control
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
set half = "$&half"
alter vhen dc = $supply

* code 10
alter vhb1 dc = $supply
alter vhb3 dc = $supply
alter vhup dc = $supply
alter vhdnb dc = $supply
dc vsweep 0 1 0.02
alter vhup dc = 0
alter vhupb dc = $supply
alter vhdn dc = $supply
alter vhdnb dc = 0
dc vsweep 0 1 0.02
alter vhup dc = $supply
alter vhupb dc = 0
dc vsweep 0 1 0.02

* code 40
alter vhb1 dc = 0
alter vhb5 dc = $supply
alter vhdn dc = 0
alter vhdnb dc = $supply
dc vsweep 0 1 0.02
alter vhup dc = 0
alter vhupb dc = $supply
alter vhdn dc = $supply
alter vhdnb dc = 0
dc vsweep 0 1 0.02
alter vhup dc = $supply
alter vhupb dc = 0
dc vsweep 0 1 0.02

* code 127
alter vhb0 dc = $supply
alter vhb1 dc = $supply
alter vhb2 dc = $supply
alter vhb4 dc = $supply
alter vhb6 dc = $supply
alter vhdn dc = 0
alter vhdnb dc = $supply
dc vsweep 0 1 0.02
alter vhup dc = 0
alter vhupb dc = $supply
alter vhdn dc = $supply
alter vhdnb dc = 0
dc vsweep 0 1 0.02
alter vhup dc = $supply
alter vhupb dc = 0
dc vsweep 0 1 0.02

* disabled, both commands held on
alter vhen dc = 0
dc vsweep 0 1 0.02

* mismatch is the net current with both branches on, against the mean of the two alone
let m10 = vecmax(200*abs(dc3.vmheld#branch)/(dc2.vmheld#branch - dc1.vmheld#branch))
let m40 = vecmax(200*abs(dc6.vmheld#branch)/(dc5.vmheld#branch - dc4.vmheld#branch))
let m127 = vecmax(200*abs(dc9.vmheld#branch)/(dc8.vmheld#branch - dc7.vmheld#branch))
let m40 = (m40 + m127 + abs(m40 - m127))/2
let mismatch_pct = (m10 + m40 + abs(m10 - m40))/2
let icp40_ua = 1e6*(dc5.vmheld#branch[25] - dc4.vmheld#branch[25])/2
let leak_na = 1e9*vecmax(abs(dc10.vmheld#branch))
echo mismatch_pct = $&mismatch_pct
echo icp40_ua = $&icp40_ua
echo leak_na = $&leak_na

tran 5p 55n 0 20p
meas tran upwidth trig v(up) val=$half rise=3 targ v(up) val=$half fall=3
let reset_ps = 1e12*upwidth

echo reset_ps = $&reset_ps
.endc

.end
