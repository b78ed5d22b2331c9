poptile prescaler bench: divide by 3 and 4 with the mode changing every output cycle, from 0.45 GHz up

.param tin=2.2222222n

vdd vdd 0 {vdd}
vss vss 0 0

* clock through the buffer's last two stages
* A sine through 1 kohm sets no breakpoints, and it starts at its low peak, so the operating point has
* the clock low. The two inverters have the sizes of the buffer's restore stage and prescaler branch,
* so clk_pre gets the edges and the source impedance it has in the top level.
vck ckraw 0 sin({vdd/2} {vdd/2} {1/tin} 0 0 270)
rck ckraw ck_in 1k
xnr c2 ck_in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpr c2 ck_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xnb clk_pre c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb clk_pre c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* prescaler under test
xprescaler vdd vss clk_pre mc rstb pout prescaler

* counters' clock input
* The counters' pclk buffer with its sizes, and the rest of their clock net as a capacitor (eight
* flops, about 100 fF of gates and wire).
xnq1 ckb pout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpq1 ckb pout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq2 ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpq2 ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
cck ck vss 90f

* mode toggle
* A kit flop on the counters' clock turns mc over after every output edge, as the swallow flop does
* in a count with S = 1, so /3 and /4 alternate.
xtoggle mc_q mc_qn ck mc_qn rstb vdd vss sg13g2_dfrbp_1
xnmc mc mc_qn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xpmc mc mc_qn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u

* wire loads as in the top level
cw_c2 c2 vss 4f
cw_clk_pre clk_pre vss 4f
cw_pout pout vss 4f
cw_ckb ckb vss 2f
cw_mc mc vss 3f

* reset, released after four input cycles
vrst rstraw 0 pwl(0 0 {4*tin} 0 {4*tin+100p} {vdd})
xrstbuf rstb rstraw vdd vss sg13g2_buf_1

.control
* Every step runs 32 input cycles, 28 of them after reset. From the third output edge on, each output
* period must be 3 or 4 input cycles and differ from the one before, and at least 7 edges must come.
* The sweep stops at the first failing step, and a step whose run fails keeps edges at 0 and so fails too.
* Every step from fstart is run, because pass and fail are not monotonic in frequency (the mode loop can
* pass again a few hundred MHz above its first failure), so a coarse pass or a bisection can report too
* high an fmax.
let fstart = 0.45e9
let fstep = 0.05e9
let steps = 72
let fmax = 0
let failed = 0
let n = 0
let supply = @vdd[dc]
let half = supply / 2
save v(pout)

* Plain Newton never finds the operating point here, and gmin stepping fails at typ and slow before
* source stepping succeeds, so every step goes straight to source stepping.
option noopiter gminsteps=0

while (n < steps) & (failed eq 0)
  let f = fstart + n * fstep
  let tin = 1 / f
  alterparam tin = $&tin
  reset
  let tstep = tin / 50
  let tstop = 32 * tin
  let edges = 0
  tran $&tstep $&tstop 0 $&tstep
  let above = v(pout) gt half
  let count = length(above)
  let rises = above[1, count - 1] - above[0, count - 2]
  let edges = mean(rises gt 0.5) * length(rises)

  let wrong = 0
  if edges < 7
    let wrong = 1
  end
  let previous = 0
  let k = 3
  while (k < edges) & (wrong eq 0)
    let kn = k + 1
    meas tran t_start when v(pout)=$&half rise=$&k
    meas tran t_end when v(pout)=$&half rise=$&kn
    let cycles = (t_end - t_start) / tin
    let ratio = 3 + (cycles gt 3.5)
    if abs(cycles - ratio) gt 0.25
      let wrong = 1
    end
    if ratio eq previous
      let wrong = 1
    end
    let previous = ratio
    let k = k + 1
  end

  if wrong eq 0
    let fmax = f
  else
    let failed = 1
  end
  destroy $curplot
  let n = n + 1
end

let fmax_ghz = fmax / 1e9
let last_step_ghz = (fstart + (n - 1) * fstep) / 1e9
print fmax_ghz last_step_ghz
quit
.endc

.end
