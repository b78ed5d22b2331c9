window bench: thresholds on slow ramps, delay at 50 mV overdrive, pump ripple and supply current

* supply, the comparator on its own source so that its current is read alone
vdd vdd 0 {vdd}
vwindow window_vdd 0 {vdd}
vss vss 0 0

* pll_en, static in every run, through 1 kohm
* A kit buffer here lost the time step at the comparator's switching in some mismatch samples,
* always at its own internal node.
venable enable_src 0 {vdd}
renable enable_src pll_en 1k
cw_pll_en pll_en vss 5f

* vctrl from a level plus 0.2 V, 1 ns ripple pulses whose sign follows a second source, through 5 kohm
* The level and the sign are rewritten below before each transient.
vlevel level 0 pwl(0 {vdd/2} 1u {vdd/2}) ac 1
vripple ripple 0 pulse(0 0.2 10n 200p 200p 0.6n 25n)
vsign sign 0 pwl(0 0 1u 0)
bsource source 0 v = v(level) + v(sign)*v(ripple)
rsource source vctrl 5k
cw_vctrl vctrl vss 5f

xdut window_vdd vss vctrl pll_en vctrl_high vctrl_low window

* a kit inverter on each output in place of the synchroniser's D input
xload_high high_load vctrl_high vdd vss sg13g2_inv_1
xload_low low_load vctrl_low vdd vss sg13g2_inv_1
cw_vctrl_high vctrl_high vss 20f
cw_vctrl_low vctrl_low vss 20f

.control
op
let supply = v(vdd)
let idle_ua = -1e6*i(vwindow)
let half = supply/2
set supply = "$&supply"
set half = "$&half"
echo idle_ua = $&idle_ua

* standby with pll_en low
alter venable dc = 0
op
let leak_na = -1e9*i(vwindow)
let standby_v = v(vctrl_high) + v(vctrl_low)
echo leak_na = $&leak_na
echo standby_v = $&standby_v
alter venable dc = $supply

* input capacitance 30 mV inside each edge and at the window middle, less the bench's 5 fF
let point = 0.38
alter @vlevel[pwl] = [ 0 $&point 1 $&point ]
ac lin 1 1meg 1meg
let input = 1e15*imag((v(source) - v(vctrl))/5k)/(2*pi*1e6) - 5
set input_low = "$&input"
let point = $supply/2
alter @vlevel[pwl] = [ 0 $&point 1 $&point ]
ac lin 1 1meg 1meg
let input = 1e15*imag((v(source) - v(vctrl))/5k)/(2*pi*1e6) - 5
set input_middle = "$&input"
let point = $supply - 0.38
alter @vlevel[pwl] = [ 0 $&point 1 $&point ]
ac lin 1 1meg 1meg
let input = 1e15*imag((v(source) - v(vctrl))/5k)/(2*pi*1e6) - 5
let input = (input + $input_low + abs(input - $input_low))/2
let input_ff = (input + $input_middle + abs(input - $input_middle))/2
echo input_ff = $&input_ff

* thresholds
* vctrl ramps at 20 mV/us toward each design threshold (7/24 and 17/24 of vdd), at 2.5 mV/us
* across 12 mV either side of it, rising through both and then falling through both.
let l1 = $supply*7/24 - 0.04
let l2 = $supply*7/24 - 0.012
let l3 = $supply*7/24 + 0.012
let l4 = $supply*7/24 + 0.04
let h1 = $supply*17/24 - 0.04
let h2 = $supply*17/24 - 0.012
let h3 = $supply*17/24 + 0.012
let h4 = $supply*17/24 + 0.04
alter @vlevel[pwl] = [ 0 $&l1 1u $&l1 2.4u $&l2 12u $&l3 13.4u $&l4 14.4u $&h1 15.4u $&h1 16.8u $&h2 26.4u $&h3 27.8u $&h4 28.8u $&h4 30.2u $&h3 39.8u $&h2 41.2u $&h1 42.2u $&l4 43.2u $&l4 44.6u $&l3 54.2u $&l2 55.6u $&l1 ]
alter @vsign[pwl] = [ 0 0 55.6u 0 ]
alter @vripple[pulse] = [ 0 0.2 1 200p 200p 0.6n 25n ]
tran 20n 55.6u 0 100n
let th_low_rise = -1
let th_high_rise = -1
let th_high_fall = -1
let th_low_fall = -1
meas tran th_low_rise find v(vctrl) when v(vctrl_low)=$half fall=1 td=1u
meas tran th_high_rise find v(vctrl) when v(vctrl_high)=$half rise=1 td=15u
meas tran th_high_fall find v(vctrl) when v(vctrl_high)=$half fall=1 td=28.8u
meas tran th_low_fall find v(vctrl) when v(vctrl_low)=$half rise=1 td=42.2u
set th_low_rise = "$&th_low_rise"
set th_low_fall = "$&th_low_fall"
set th_high_rise = "$&th_high_rise"
set th_high_fall = "$&th_high_fall"
let found = (th_low_rise gt 0) & (th_high_rise gt 0) & (th_high_fall gt 0) & (th_low_fall gt 0)
set found = "$&found"

* error from the window edges, hysteresis included
let edge_low = 0.35
let edge_high = $supply - 0.35
let errors = vector(4)
let errors[0] = abs(th_low_rise - edge_low)
let errors[1] = abs(th_low_fall - edge_low)
let errors[2] = abs(th_high_rise - edge_high)
let errors[3] = abs(th_high_fall - edge_high)
let threshold_error_mv = 1e3*vecmax(errors)

* offset of each hysteresis centre from its design value, the window edge scaled with vdd
let offset_low = abs((th_low_rise + th_low_fall)/2 - $supply*7/24)
let offset_high = abs((th_high_rise + th_high_fall)/2 - $supply*17/24)
let offset_mv = 1e3*(offset_low + offset_high + abs(offset_low - offset_high))/2
let hysteresis_low_mv = 1e3*(th_low_rise - th_low_fall)
let hysteresis_high_mv = 1e3*(th_high_rise - th_high_fall)
if $found
  echo threshold_error_mv = $&threshold_error_mv
  echo offset_mv = $&offset_mv
  echo th_low_rise_v = $&th_low_rise
  echo th_low_fall_v = $&th_low_fall
  echo th_high_rise_v = $&th_high_rise
  echo th_high_fall_v = $&th_high_fall
  echo hysteresis_low_mv = $&hysteresis_low_mv
  echo hysteresis_high_mv = $&hysteresis_high_mv
end

* static current with vctrl at the rails, pinned 100 mV beyond each edge and at the window middle
let p1 = 0.25
let p2 = $supply/2
let p3 = $supply - 0.25
set worst = 0
foreach point 0 $&p1 $&p2 $&p3 $supply
  alter @vlevel[pwl] = [ 0 $point 1 $point ]
  op
  let draw = -1e6*i(vwindow)
  if draw gt $worst
    set worst = "$&draw"
  end
end
echo current_ua = $worst

* steps
* From the window middle vctrl steps to 50 mV beyond the threshold that the ramp crossed toward
* that rail. Each step has its own run, so it starts with the taps settled.
let m = $supply/2
let e = $th_high_rise + 0.05
let f = $th_low_fall - 0.05
let mid_high = (m + e)/2
let mid_low = (m + f)/2
set mid_high = "$&mid_high"
set mid_low = "$&mid_low"
set m = "$&m"
set f = "$&f"
alter @vsign[pwl] = [ 0 0 400n 0 ]
alter @vlevel[pwl] = [ 0 $&m 100n $&m 101n $&e 400n $&e ]
tran 0.2n 400n 0 5n
let delay_high = -1
meas tran delay_high trig v(vctrl) val=$mid_high rise=1 td=50n targ v(vctrl_high) val=$half rise=1 td=50n
set delay_high = "$&delay_high"
alter @vlevel[pwl] = [ 0 $m 100n $m 101n $f 400n $f ]
tran 0.2n 400n 0 5n
let delay_low = -1
meas tran delay_low trig v(vctrl) val=$mid_low fall=1 td=50n targ v(vctrl_low) val=$half rise=1 td=50n
let delay_high = $delay_high
let delay_ns = 1e9*(delay_high + delay_low + abs(delay_high - delay_low))/2
let delay_high_ns = 1e9*delay_high
let delay_low_ns = 1e9*delay_low
if $found
  if delay_high gt 0
    if delay_low gt 0
      echo delay_ns = $&delay_ns
      echo delay_high_ns = $&delay_high_ns
      echo delay_low_ns = $&delay_low_ns
    end
  end
end

* ripple
* Pulses run outward with vctrl 30 mV inside each edge, and inward with vctrl pinned 100 mV
* beyond it. Each case counts once if its output leaves the state that its level sets.
let g = $supply - 0.35 - 0.03
let h = $supply - 0.35 + 0.1
let k = 0.35 + 0.03
let n = 0.35 - 0.1
alter @vlevel[pwl] = [ 0 $&g 120n $&g 121n $&h 300n $&h 301n $&k 420n $&k 421n $&n 600n $&n ]
alter @vsign[pwl] = [ 0 1 120n 1 121n -1 420n -1 421n 1 600n 1 ]
alter @vripple[pulse] = [ 0 0.2 10n 200p 200p 0.6n 25n ]
tran 0.2n 600n 0 5n
let inside_high = $supply
let pinned_high = 0
let inside_low = $supply
let pinned_low = 0
meas tran inside_high max v(vctrl_high) from=20n to=120n
meas tran pinned_high min v(vctrl_high) from=220n to=300n
meas tran inside_low max v(vctrl_low) from=320n to=420n
meas tran pinned_low min v(vctrl_low) from=520n to=600n
let ripple_upsets = (inside_high gt $half) + (pinned_high lt $half) + (inside_low gt $half) + (pinned_low lt $half)
echo ripple_upsets = $&ripple_upsets
.endc

.end
