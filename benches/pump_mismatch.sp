pump mismatch bench: dc up and dn currents at the window ends

* supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
vpll pll_en 0 {vdd}
ven cp_en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 {vdd}
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0

* pump at code 10, its output held across the window
* The bias's operating point with its clock at rest is not its running state, so its 6 uA is
* given by a source here.
iref vdd icpref 6u
xcp vdd vss up upb dn dnb cp_en icpref b0 b1 b2 b3 b4 b5 b6 out pll_en cp
xfilter vdd vss out force_mid force_mid force_mid filter
vforce force_mid 0 0
vout window 0 0.35
vmeas window out 0
cw_icpref icpref vss 40f
cw_out out vss 40f

.control
op
let supply = v(vdd)
let top = supply - 0.35
let span = top - 0.35
set supply = "$&supply"
set top = "$&top"
set span = "$&span"
set worst = 0

* codes 10, 40 and 127, up alone and then dn alone at both window ends
foreach code 10 40 127
  if $code = 40
    alter vb1 dc = 0
    alter vb5 dc = $supply
  end
  if $code = 127
    alter vb0 dc = $supply
    alter vb1 dc = $supply
    alter vb2 dc = $supply
    alter vb4 dc = $supply
    alter vb6 dc = $supply
  end
  alter vup dc = $supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $supply
  dc vout 0.35 $top $span
  let up_low = -1e6*vmeas#branch[0]
  let up_high = -1e6*vmeas#branch[1]
  set up_low = "$&up_low"
  set up_high = "$&up_high"
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  dc vout 0.35 $top $span
  let dn_low = 1e6*vmeas#branch[0]
  let dn_high = 1e6*vmeas#branch[1]
  let share_low = 200*abs($up_low - dn_low)/($up_low + dn_low)
  let share_high = 200*abs($up_high - dn_high)/($up_high + dn_high)
  let share = (share_low + share_high + abs(share_low - share_high))/2
  let worst = ($worst + share + abs($worst - share))/2
  set worst = "$&worst"
  echo code $code up $up_low $up_high dn $&dn_low $&dn_high
end

* disabled, both commands held on
alter ven dc = 0
alter vup dc = $supply
alter vupb dc = 0
dc vout 0.35 $top 0.02
let leak_na = 1e9*vecmax(abs(vmeas#branch))

let mismatch_pct = $worst
echo mismatch_pct = $&mismatch_pct
echo leak_na = $&leak_na
.endc

.end
