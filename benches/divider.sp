poptile divider bench: every ratio from 12 to 31 at 0.45, 0.85 and 1.25 GHz and above the ring's clamped maximum, and the reset released across an input period

.param chain=1
.param tin=0.8n
.param release=6.4n
.param low=1n
.param cycle=1

* The sequencer's XSPICE devices would lower trtol to 1. The step is held to at most 44 ps anyway,
* so the analog default is kept.
.option xtrtol=7

* newton tolerances and solver
* reltol 5e-3 and a 3 mV vntol take a fifth to a quarter of the Newton iterations off the run,
* and the retime gaps stay as close to a run at 16 ps as with the defaults.
.option reltol=5e-3 vntol=3m klu

vdd vdd 0 {vdd}
vss vss 0 0

.if (chain == 1)

* oscillator chain, fastest band with vctrl at vdd
* The netlist is read again without the chain for the divider runs, so its devices cost nothing there.
* The ring has a metastable operating point, so its tap is pulled low during the operating point.
vref ref_src 0 pulse(0 {vdd} 1n 80p 80p 12.42n 25n)
rref ref_src ref_in 100
xrefdrv ref_clk ref_in vdd vss sg13g2_inv_1
xbias vdd vss ref_clk vdd vrail ivtoi icpref bias
xvtoi vdd vss vdd ivtoi ictl vdd vdd vtoi
xring vdd vss ictl vss vss vss ring_out vrail ring
xpump icpref icpref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_ivtoi ivtoi vss 10f
cw_ictl ictl vss 5f
cw_vrail vrail vss 5f
cw_icpref icpref vss 40f
cw_ref_clk ref_clk vss 20f
.ic v(ring_out)=0

.else

* ring-like clock into the buffer
* A sine from 0 to 0.7 V (about the ring rail at typical) through 1 kohm (about a starved ring stage)
* is close to a ring tap, and unlike a pulse it sets no breakpoints, which saves about a third of the run time.
vck ckraw 0 sin(0.35 0.35 {1/tin})
rck ckraw ring_out 1k

.endif

xbuffer vdd vss ring_out pll_en vdd clk_out clk_pre clk_ret buffer
cload clk_out vss 100f

* divider under test
xprescaler vdd vss clk_pre mc rstb pout prescaler
xcounters vdd vss pout p0 p1 p2 p3 s0 s1 rstb mc dout counters
xretime vdd vss clk_ret dout clk_div retime

* pfd clock pin
* The clock pin of sg13g2_dfrbp_1 is one inverter of the same size as sg13g2_inv_1, loaded by about 7 fF
* of latch gates, so that inverter stands in for the whole flop.
xpfd pfd_clkneg clk_div vdd vss sg13g2_inv_1
cpfd pfd_clkneg vss 7f

* wire loads as in the top level
cw_ring_out ring_out vss 3f
cw_clk_pre clk_pre vss 4f
cw_clk_ret clk_ret vss 6f
cw_mc mc vss 3f
cw_pout pout vss 4f
cw_dout dout vss 4f
cw_clk_div clk_div vss 20f

* enable and reset
* The operating point is taken with the buffer disabled and the divider in reset, the state in which
* pll_en low holds them. The buffer's input bias settles within 5 ns of the enable. rstb rises at
* release and again every cycle after it, each time after a low time of low.
ven enraw 0 pwl(0 0 1n 0 1.1n {vdd})
xenbuf pll_en enraw vdd vss sg13g2_buf_1
vrst rstraw 0 pulse(0 {vdd} {release} 0.1n 0.1n {cycle - low - 0.2n} {cycle})
xrstbuf rstb rstraw vdd vss sg13g2_buf_1

* ratio sequencer
* Steps through tests/cases/divider_ratios.txt on each rising clk_div edge, as the modulator would,
* and starts again from its first state while rstraw is low.
aclk [clk_div rstraw] [seq_clk seq_run] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ainv seq_run seq_reset seq_not
.model seq_not d_inverter(rise_delay=10p fall_delay=10p)
atie seq_tie seq_high
.model seq_high d_pullup
aseq [seq_tie] seq_clk seq_reset [d_p0 d_p1 d_p2 d_p3 d_s0 d_s1] ratios
.model ratios d_state(clk_delay=20p reset_delay=20p reset_state=0 state_file="$ROOT/tests/cases/divider_ratios.txt")
adac [d_p0 d_p1 d_p2 d_p3 d_s0 d_s1] [a_p0 a_p1 a_p2 a_p3 a_s0 a_s1] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbp0 p0 a_p0 vdd vss sg13g2_buf_1
xbp1 p1 a_p1 vdd vss sg13g2_buf_1
xbp2 p2 a_p2 vdd vss sg13g2_buf_1
xbp3 p3 a_p3 vdd vss sg13g2_buf_1
xbs0 s0 a_s0 vdd vss sg13g2_buf_1
xbs1 s1 a_s1 vdd vss sg13g2_buf_1

.control
* Vectors of the const plot outlive the plot of each run, so every value kept is made there.
setplot const
let f_clamp_ghz = 0
let reach_ghz = 0
let periods = vector(4)
let seen = vector(80) * 0
let bad = vector(80) * 0
let unmapped = vector(4) * 0
let margin = -1
let band = 0
let phases = 8
let lag = vector(phases)
let first = vector(phases)
let reset_wrong_counts = 0
let offset = 0
let spacing = 1 / phases
let jump = 0

* clamped maximum
* The divider is held in reset. Three clk_pre periods are read after 15 ns, when the bias has started.
alterparam chain = 1
alterparam release = 1
alterparam cycle = 2
reset
save v(vdd) v(clk_pre)
tran 20p 19n 0 20p
let half = mean(v(vdd)) / 2
meas tran t_first when v(clk_pre)=$&half rise=1 td=15n
meas tran t_last when v(clk_pre)=$&half rise=4 td=15n
let f_clamp_ghz = 3 / (t_last - t_first) / 1e9
let reach_ghz = 1.05 * f_clamp_ghz
destroy $curplot

* ratio runs
* Each period is checked against 4P - S read from the ratio inputs in the period before it,
* since the counters load P and S at the edge that starts it. The first period is read against the
* inputs held since reset, so one pass of the ratio file covers all 20 ratios. The fourth input is
* 5% above the clamped maximum, and the retime margin is read at the first three alone, since the
* ring only runs that fast with the loop out of lock.
let periods[0] = 2.2222222e-9
let periods[1] = 1.1764706e-9
let periods[2] = 0.8e-9
let periods[3] = 1e-9 / reach_ghz
alterparam chain = 0
alterparam cycle = 1

while band < 4
  let tin = periods[band]
  let release = tin * ceil(6n / tin)
  alterparam tin = $&tin
  alterparam release = $&release
  reset

  * reset drops the save list, so it is given again for each run
  save v(vdd) v(clk_div) v(dout) v(xretime.ck) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1)

  * step and stop
  * The step is a fiftieth of the input period but no finer than 32 ps. Against a run at 16 ps the
  * retime gaps then agree to 2 ps at 0.85 and 1.25 GHz and to 5 ps at 0.45 GHz. The run stops about
  * 1.6 cycles after the sampling clock edge that follows the 21st dout fall, the last edge a check reads.
  let tstep = tin / 50
  if tstep lt 32p
    let tstep = 32p
  end
  let tstop = release + 438 * tin
  tran $&tstep $&tstop 0 $&tstep
  let half = mean(v(vdd)) / 2

  * clk_div rising edges
  let above = v(clk_div) gt half
  let count = length(above)
  let steps = above[1, count - 1] - above[0, count - 2]
  let rising = steps gt 0.5
  let edges = floor(mean(rising) * length(rising) + 0.5)

  * period check
  let k = 1
  while k < edges
    let kp = k - 1
    let t_prev = release
    if k gt 1
      meas tran t_prev when v(clk_div)=$&half rise=$&kp
    end
    meas tran t_start when v(clk_div)=$&half rise=$&k
    let kn = k + 1
    meas tran t_end when v(clk_div)=$&half rise=$&kn
    let t_mid = (t_prev + t_start) / 2
    meas tran v_p0 find v(p0) at=$&t_mid
    meas tran v_p1 find v(p1) at=$&t_mid
    meas tran v_p2 find v(p2) at=$&t_mid
    meas tran v_p3 find v(p3) at=$&t_mid
    meas tran v_s0 find v(s0) at=$&t_mid
    meas tran v_s1 find v(s1) at=$&t_mid
    let ratio_p = (v_p0 gt half) + 2 * (v_p1 gt half) + 4 * (v_p2 gt half) + 8 * (v_p3 gt half)
    let ratio_s = (v_s0 gt half) + 2 * (v_s1 gt half)
    let ratio = 4 * ratio_p - ratio_s
    let cycles = (t_end - t_start) / tin
    if (ratio ge 12) & (ratio le 31)
      let index = ratio - 12 + 20 * band
      let seen[index] = 1
      if abs(cycles - ratio) gt 0.25
        let bad[index] = 1
      end
    else
      let unmapped[band] = unmapped[band] + 1
    end
    let k = k + 1
  end

  * retime margin from every dout edge to the sampling clock
  let j = 2
  while (j le edges) & (band lt 3)
    meas tran t_rise when v(dout)=$&half rise=$&j
    meas tran t_fall when v(dout)=$&half fall=$&j
    meas tran t_after_rise when v(xretime.ck)=$&half rise=1 from=$&t_rise
    meas tran t_before_rise when v(xretime.ck)=$&half rise=last to=$&t_rise
    meas tran t_after_fall when v(xretime.ck)=$&half rise=1 from=$&t_fall
    meas tran t_before_fall when v(xretime.ck)=$&half rise=last to=$&t_fall
    let gaps = vector(4)
    let gaps[0] = t_after_rise - t_rise
    let gaps[1] = t_rise - t_before_rise
    let gaps[2] = t_after_fall - t_fall
    let gaps[3] = t_fall - t_before_fall
    if (margin lt 0) | (vecmin(gaps) lt margin)
      let margin = vecmin(gaps)
    end
    let j = j + 1
  end

  destroy $curplot
  let band = band + 1
end

* reset release
* At the fastest input the reset is released once per cycle of 24 input periods plus a fraction, so
* successive releases step across the clk_pre period. The first pass steps by an eighth over the whole
* period, and the second by a sixty-fourth over the eighth in which the first clk_pre edge taken moves
* to the next, where a release meets that edge. Each first period after a release must match the
* ratio held in reset (12), and the delay from the release to the first clk_div edge, less the release
* phase, must be the same whole number of input periods every time, or one more once that edge has moved.
let tin = periods[3]
let low = 4 * tin
alterparam tin = $&tin
alterparam low = $&low
let pass = 0
while pass < 2
  let release = tin * (ceil(6n / tin) + offset)
  let cycle = (24 + spacing) * tin
  alterparam release = $&release
  alterparam cycle = $&cycle
  reset
  save v(vdd) v(clk_div) v(rstb)
  let tstop = release + phases * cycle
  tran 32p $&tstop 0 32p
  let half = mean(v(vdd)) / 2
  let phase = 0
  while phase < phases
    let rel = phase + 1
    meas tran t_release when v(rstb)=$&half rise=$&rel
    meas tran t_start when v(clk_div)=$&half rise=1 from=$&t_release
    meas tran t_end when v(clk_div)=$&half rise=2 from=$&t_release
    let first[phase] = (t_end - t_start) / tin
    let lag[phase] = (t_start - t_release) / tin + phase * spacing
    let phase = phase + 1
  end
  print lag first
  let whole = floor(lag - lag[0] + 0.5)
  let wrong = (abs(first - 12) gt 0.25) | (abs(lag - lag[0] - whole) gt 0.25) | (whole lt 0) | (whole gt 1)
  let jump = phases
  let phase = 1
  while phase < phases
    if whole[phase] lt whole[phase - 1]
      let wrong[phase] = 1
    end
    if (whole[phase] gt whole[phase - 1]) & (jump eq phases)
      let jump = phase
    end
    let phase = phase + 1
  end
  let reset_wrong_counts = reset_wrong_counts + floor(mean(wrong) * phases + 0.5)
  let offset = (jump - 1) / phases + 1 / (phases * phases)
  let spacing = 1 / (phases * phases)
  destroy $curplot
  let pass = pass + 1
end

* figures
let good = 0
let reach_good = 0
let i = 0
while i < 80
  if i lt 60
    let good = good + seen[i] * (1 - bad[i])
  else
    let reach_good = reach_good + seen[i] * (1 - bad[i])
  end
  let i = i + 1
end
let cases = floor(mean(seen[0, 59]) * 60 + 0.5)
let wrong_counts = 60 - good + unmapped[0] + unmapped[1] + unmapped[2]
let reach_wrong_counts = 20 - reach_good + unmapped[3]
let retime_margin_ps = 0
if margin gt 0
  let retime_margin_ps = margin * 1e12
end
print cases wrong_counts retime_margin_ps f_clamp_ghz reach_ghz reach_wrong_counts reset_wrong_counts
quit
.endc

.end
