poptile V-to-I linearity bench

.param vc={vdd/2}
.options method=trap

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* reference clock through a kit inverter
vref ref_src 0 pulse(0 {vdd} 1n 80p 80p 12.42n 25n)
rref ref_src ref_in 100
xrefdrv ref_clk ref_in vdd vss sg13g2_inv_1

* control voltage
vset vset 0 {vc}
rset vset vctrl 9.4k
xc2 vctrl vss cap_cmim w=49.7u l=49.7u

* bias, vtoi and the ring master as its load
* vsense only reads ictl for the sweep. It is a bench ammeter and never part of the chain.
xbias vdd vss ref_clk vdd vrail ivtoi icpref bias
xvtoi vdd vss vctrl ivtoi ictl_v vdd vdd vtoi
vsense ictl ictl_v 0
xring vdd vss ictl vss vss vss ring_out vrail ring
xpump icpref icpref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtap ring_tap ring_out vdd vss sg13g2_inv_1

* wire loads
cw_ivtoi ivtoi vss 10f
cw_ictl ictl vss 5f
cw_vrail_sense vrail vss 5f
cw_ring_out ring_out vss 3f
cw_icpref icpref vss 40f
cw_ref_clk ref_clk vss 20f

.control
* Kv follows the local slope of ictl, so the sweep runs a little past both window ends to keep
* the derivative centred there.
setplot const
let vddv = 0
let low = 0.35
let high = 0
op
let vddv = v(vdd)
let high = vddv - 0.35
dc vset 0.3 $&vddv 5m
let vin = v(vctrl)
let iout = i(vsense)
let slope = deriv(iout)
let inside = (vin ge low - 1e-6) and (vin le high + 1e-6)
if mean(inside) = 0
  echo error: empty control window
  quit 1
end
let slope_mean = mean(slope * inside) / mean(inside)
if slope_mean <= 0
  echo error: ictl does not rise with vctrl
  quit 1
end
let kv_spread_pct = 100 * vecmax(abs(slope - slope_mean) * inside) / slope_mean

let i_bottom = -1
let i_top = -1
meas dc i_bottom find i(vsense) at=$&low
meas dc i_top find i(vsense) at=$&high
if i_bottom <= 0 or i_top <= 0
  echo error: no ictl at the window ends
  quit 1
end
let i_bottom_ua = i_bottom * 1e6
let i_top_ua = i_top * 1e6
echo kv_spread_pct = $&kv_spread_pct
echo i_bottom_ua = $&i_bottom_ua
echo i_top_ua = $&i_top_ua
.endc

.end
