poptile supply ripple bench

.param ripple=0 vc={vdd/2} bit0=0 bit1=0 bit2=0
.options method=trap

* supply with ripple in series
vsupply vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 sin(0 {ripple} 20meg)
vground vss 0 0

* reference clock through a kit inverter
vref ref_src 0 pulse(0 {vdd} 1n 80p 80p 12.42n 25n)
rref ref_src ref_in 100
xrefdrv ref_clk ref_in vdd vss sg13g2_inv_1

* static logic levels
vb0 b0_n 0 {vdd*(1-bit0)}
vb1 b1_n 0 {vdd*(1-bit1)}
vb2 b2_n 0 {vdd*(1-bit2)}
ven clk_en_n 0 0
xb0 b0 b0_n vdd vss sg13g2_inv_1
xb1 b1 b1_n vdd vss sg13g2_inv_1
xb2 b2 b2_n vdd vss sg13g2_inv_1
xen clk_en clk_en_n vdd vss sg13g2_inv_1

* control voltage
* rset and the filter's C2 give vctrl about the loop filter's impedance at 20 MHz, so ripple coupled
* in through the vtoi input pair is not shorted by a stiff source.
vset vset 0 {vc}
rset vset vctrl 9.4k
xc2 vctrl vss cap_cmim w=49.7u l=49.7u

* oscillator chain
xbias vdd vss ref_clk vdd vrail ivtoi icpref bias
xvtoi vdd vss vctrl ivtoi ictl vdd vdd vtoi
xring vdd vss ictl b0 b1 b2 ring_out vrail ring
xbuffer vdd vss ring_out vdd clk_en clk_out clk_pre clk_ret buffer

* next stages
cload clk_out vss 100f
xprescaler vdd vss clk_pre vss vdd pout prescaler
xpump icpref icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xpumpdac vss icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=127
xretime vdd vss clk_ret pout clk_div retime

* wire loads
cw_ivtoi ivtoi vss 10f
cw_ictl ictl vss 5f
cw_vrail_sense vrail vss 5f
cw_ring_out ring_out vss 3f
cw_clk_pre clk_pre vss 4f
cw_clk_ret clk_ret vss 6f
cw_pout pout vss 4f
cw_icpref icpref vss 40f
cw_ref_clk ref_clk vss 20f
cw_clk_div clk_div vss 20f

.ic v(ring_out)=0

.control
* search state
* Vectors of the const plot outlive the plot of each run, so every value the search keeps is made there.
setplot const
let target = 985e6
let vddv = 0
let half = 0
let low = 0.35
let high = 0
let mid = 0
let band = 0
let chosen = -1
let fprev = 0
let fmid = 0
let fchosen = 0
let ftry = 0
let fold = 0
let vold = 0
let slope = 0
let ta = -1
let tb = -1
let bit0 = 0
let bit1 = 0
let bit2 = 0
let step = 0
let vlow = 0
let vhigh = 0
let vtry = 0
let vctrl_v = 0
let tstep = 0
let edges = 0
let count = 0
let k = 0
let period = 0
let psum = 0
let k1 = 0
let pmax = 0
let pmin = 1
let f_ghz = 0
let period_jitter_pp_ps = 0

* supply and control window
let vddv = @vsupply[dc]
let half = vddv / 2
let high = vddv - 0.35
let mid = (low + high) / 2

* band choice
* Bands run from fast (0) to slow (7). The first band whose window centre is below the target and
* the band before it are the candidates, and the one whose centre is nearer wins. Each run of 28 ns
* holds the nine rises after 15 ns of start-up down to 0.69 GHz.
alterparam vc = $&mid
while band < 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  reset
  tran 20p 28n 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(clk_out)=$&half rise=1 td=15n > /dev/null
  meas tran tb when v(clk_out)=$&half rise=9 td=15n > /dev/null
  if ta < 0 or tb < 0
    echo error: no clock at band $&band
    quit 1
  end
  let fmid = 8 / (tb - ta)
  if fmid < target
    let chosen = band
    let fchosen = fmid
    if band > 0
      if fprev - target < target - fmid
        let chosen = band - 1
        let fchosen = fprev
      end
    end
    break
  end
  let fprev = fmid
  let band = band + 1
end
if chosen < 0
  echo error: slowest band above target
  quit 1
end
let bit0 = chosen - 2 * floor(chosen / 2)
let bit1 = floor(chosen / 2) - 2 * floor(chosen / 4)
let bit2 = floor(chosen / 4)
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2

* control voltage search
* The band runs already give the frequency at the window centre. Secant steps go on from there,
* bisecting instead whenever a step would leave the bracket, until the clock is within 0.5 MHz.
let vlow = low
let vhigh = high
let vtry = mid
let ftry = fchosen
let slope = 700e6
while step < 9
  if ftry < target
    let vlow = vtry
  else
    let vhigh = vtry
  end
  if abs(ftry - target) < 0.5e6
    break
  end
  let vold = vtry
  let fold = ftry
  let vtry = vtry + (target - ftry) / slope
  if vtry <= vlow or vtry >= vhigh
    let vtry = (vlow + vhigh) / 2
  end
  alterparam vc = $&vtry
  reset
  tran 20p 28n 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(clk_out)=$&half rise=1 td=15n > /dev/null
  meas tran tb when v(clk_out)=$&half rise=9 td=15n > /dev/null
  if ta < 0 or tb < 0
    echo error: no clock in the control voltage search
    quit 1
  end
  let ftry = 8 / (tb - ta)
  let slope = (ftry - fold) / (vtry - vold)
  if slope <= 0
    let slope = 700e6
  end
  let step = step + 1
end
let vctrl_v = vtry

* ripple run
alterparam vc = $&vtry
alterparam ripple = 10m
reset
* A step of a 150th of the period reads the figure within 0.03 ps of a 400th.
let tstep = 1 / (ftry * 150)
tran $&tstep 138n 0 $&tstep

* periods over two ripple cycles after 30 ns of settling
* Each period is measured from trig to targ because a crossing time past 100 ns keeps only 0.1 ps
* in the printed form that meas stores.
let edges = floor(104e-9 * ftry)
while count < edges
  let period = -1
  let k = count + 1
  let k1 = count + 2
  meas tran period trig v(clk_out) val=$&half td=30n rise=$&k targ v(clk_out) val=$&half td=30n rise=$&k1 > /dev/null
  if period < 0
    echo error: clock stopped in the ripple run
    quit 1
  end
  if period > pmax
    let pmax = period
  end
  if period < pmin
    let pmin = period
  end
  let psum = psum + period
  let count = count + 1
end
if psum < 100e-9
  echo error: fewer than two ripple cycles of clock edges
  quit 1
end
let f_ghz = count / psum / 1e9
if abs(f_ghz - 0.985) > 0.01
  echo error: clock at $&f_ghz GHz, off target
  quit 1
end
let period_jitter_pp_ps = (pmax - pmin) * 1e12
print period_jitter_pp_ps
print f_ghz
print vctrl_v
.endc

.end
