poptile divider bench: every ratio from 12 to 31 at 0.45, 0.85 and 1.25 GHz

.param tin=0.8n
.param release=6.4n

* The sequencer's XSPICE devices would lower trtol to 1. The step is held to at most 44 ps anyway,
* so the analog default is kept.
.option xtrtol=7

* newton tolerances and solver
* reltol 5e-3 and a 3 mV vntol take a fifth to a quarter of the Newton iterations off the run,
* and the retime gaps stay as close to a run at 16 ps as with the defaults.
.option reltol=5e-3 vntol=3m klu

vdd vdd 0 {vdd}
vss vss 0 0

* ring-like clock into the buffer
* A sine from 0 to 0.7 V (about the ring rail at typical) through 1 kohm (about a starved ring stage)
* is close to a ring tap, and unlike a pulse it sets no breakpoints, which saves about a third of the run time.
vck ckraw 0 sin(0.35 0.35 {1/tin})
rck ckraw ring_out 1k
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
* pll_en low holds them. The buffer's input bias settles within 5 ns of the enable. The reset is then
* released on the first whole input period after 6 ns, so rstb rises 0.3 to 0.5 of a period after a
* rising clk_pre edge. Released at 10 ns it rose 5 to 180 ps before a rising edge, and the first count
* moved by a cycle with the time step.
ven enraw 0 pwl(0 0 1n 0 1.1n {vdd})
xenbuf pll_en enraw vdd vss sg13g2_buf_1
vrst rstraw 0 pwl(0 0 {release} 0 {release + 0.1n} {vdd})
xrstbuf rstb rstraw vdd vss sg13g2_buf_1

* ratio sequencer
* Steps through tests/cases/divider_ratios.txt on each rising clk_div edge, as the modulator would.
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
* each period is checked against 4P - S read from the ratio inputs in the period before it,
* since the counters load P and S at the edge that starts it. The first period is read against the
* inputs held since reset, so one pass of the ratio file covers all 20 ratios.
set periods = ( 2.2222222e-9 1.1764706e-9 0.8e-9 )
let seen = vector(60) * 0
let bad = vector(60) * 0
let unmapped = 0
let margin = -1
let band = 0

foreach period $periods
  let tin = $period
  let release = tin * ceil(6n / tin)
  alterparam tin = $period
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
      let unmapped = unmapped + 1
    end
    let k = k + 1
  end

  * retime margin from every dout edge to the sampling clock
  let j = 2
  while j le edges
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

let good = 0
let i = 0
while i < 60
  let good = good + seen[i] * (1 - bad[i])
  let i = i + 1
end
let cases = floor(mean(seen) * 60 + 0.5)
let wrong_counts = 60 - good + unmapped
let retime_margin_ps = 0
if margin gt 0
  let retime_margin_ps = margin * 1e12
end
print cases wrong_counts retime_margin_ps
quit
.endc

.end
