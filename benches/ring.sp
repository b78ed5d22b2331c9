poptile ring range bench

* The operating point goes straight to dynamic gmin stepping. Source stepping alone, 8% cheaper here,
* finds no point with slow or typical devices at -40 C.
.options method=trap noopiter gminsteps=1

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* reference clock through a kit inverter
vref ref_src 0 pulse(0 {vdd} 1n 80p 80p 12.42n 25n)
rref ref_src ref_in 100
xrefdrv ref_clk ref_in vdd vss sg13g2_inv_1

* static logic levels
vb0 b0_n 0 {vdd}
vb1 b1_n 0 {vdd}
vb2 b2_n 0 {vdd}
ven clk_en_n 0 0
xb0 b0 b0_n vdd vss sg13g2_inv_1
xb1 b1 b1_n vdd vss sg13g2_inv_1
xb2 b2 b2_n vdd vss sg13g2_inv_1
xen clk_en clk_en_n vdd vss sg13g2_inv_1

* control voltage
vset vset 0 {vdd/2}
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
xpump icpref icpref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xretime clk_ret_n clk_ret vdd vss sg13g2_inv_1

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

* The ring has a metastable operating point, so the first node is pulled low during the operating
* point and released at the start of each run.
.ic v(ring_out)=0

.control
* Vectors of the const plot outlive the plot of each run, so every value kept is made there.
setplot const
let vddv = 0
let half = 0
let low = 0
let high = 0
let vmid = 0
let fmin = vector(8)
let fmid = vector(8)
let fmax = vector(8)
let kv = vector(8)
let duty = vector(8)
let band = 0
let point = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let level = 0
let vtry = 0
let ta = -1
let tb = -1
let tf = -1
let f = 0
let fend = 0
let overlap = 0
let narrow = 0
let overlap_min_pct = 1e3

* measurement window
* Frequency is taken over three periods after 15 ns, which leaves the start-up out, and duty from
* the first of them. The middle point feeds only tuning.txt, so it is read from 10 ns. Each run
* stops just after its last period, sized from the run before, whose period is never shorter
* because a band is run from its slow end. A band's first run allows 1.3 times the slow end of
* the band before.
let settle = 15n
let start = 0
let periods = 3
let last = periods + 1
let expected = 2n
let tstop = 0

* supply, and the control window between the window comparator's taps
op
let vddv = v(vdd)
let half = vddv / 2
let low = vddv * 7 / 24
let high = vddv * 17 / 24
let vmid = (low + high) / 2

* every band at both ends and the middle of the window
while band < 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  let level = vddv * (1 - bit0)
  alter vb0 dc = $&level
  let level = vddv * (1 - bit1)
  alter vb1 dc = $&level
  let level = vddv * (1 - bit2)
  alter vb2 dc = $&level
  let point = 0
  while point < 3
    let vtry = low + point * (vmid - low)
    alter vset dc = $&vtry
    let start = settle
    if point = 1
      let start = settle - 5n
    end
    let tstop = start + (periods + 1.2) * expected
    tran 20p $&tstop 0 20p
    let ta = -1
    let tb = -1
    let tf = -1
    meas tran ta when v(clk_out)=$&half rise=1 td=$&start > /dev/null
    meas tran tb when v(clk_out)=$&half rise=$&last td=$&start > /dev/null
    meas tran tf when v(clk_out)=$&half fall=1 td=$&ta > /dev/null
    if ta < 0 or tb < 0 or tf < 0
      echo error: no clock at band $&band vctrl $&vtry
      quit 1
    end
    let expected = (tb - ta) / periods
    let f = 1 / expected
    if point = 0
      let fmin[band] = f
    end
    if point = 1
      let fmid[band] = f
    end
    if point = 2
      let fmax[band] = f
      let duty[band] = 100 * (tf - ta) * f
    end
    let point = point + 1
  end
  let kv[band] = (fmax[band] - fmin[band]) / (high - low)
  let expected = 1.3 / fmin[band]
  let band = band + 1
end

* overlap of adjacent bands
let band = 0
while band < 7
  let narrow = fmax[band] - fmin[band]
  if fmax[band + 1] - fmin[band + 1] < narrow
    let narrow = fmax[band + 1] - fmin[band + 1]
  end
  if narrow <= 0
    echo error: band $&band does not tune upward
    quit 1
  end
  let overlap = 100 * (fmax[band + 1] - fmin[band]) / narrow
  if overlap < overlap_min_pct
    let overlap_min_pct = overlap
  end
  let band = band + 1
end

* tuning curves for the plots
echo "# band vctrl_v f_hz" > tuning.txt
let band = 0
while band < 8
  let fend = fmin[band]
  echo $&band $&low $&fend >> tuning.txt
  let fend = fmid[band]
  echo $&band $&vmid $&fend >> tuning.txt
  let fend = fmax[band]
  echo $&band $&high $&fend >> tuning.txt
  let band = band + 1
end

* figures
let f_low_ghz = vecmin(fmin) / 1e9
let f_high_ghz = vecmax(fmax) / 1e9
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
echo f_low_ghz = $&f_low_ghz
echo f_high_ghz = $&f_high_ghz
echo overlap_min_pct = $&overlap_min_pct
let kv_b0_mhz_per_v = kv[0] / 1e6
echo kv_b0_mhz_per_v = $&kv_b0_mhz_per_v
let kv_b1_mhz_per_v = kv[1] / 1e6
echo kv_b1_mhz_per_v = $&kv_b1_mhz_per_v
let kv_b2_mhz_per_v = kv[2] / 1e6
echo kv_b2_mhz_per_v = $&kv_b2_mhz_per_v
let kv_b3_mhz_per_v = kv[3] / 1e6
echo kv_b3_mhz_per_v = $&kv_b3_mhz_per_v
let kv_b4_mhz_per_v = kv[4] / 1e6
echo kv_b4_mhz_per_v = $&kv_b4_mhz_per_v
let kv_b5_mhz_per_v = kv[5] / 1e6
echo kv_b5_mhz_per_v = $&kv_b5_mhz_per_v
let kv_b6_mhz_per_v = kv[6] / 1e6
echo kv_b6_mhz_per_v = $&kv_b6_mhz_per_v
let kv_b7_mhz_per_v = kv[7] / 1e6
echo kv_b7_mhz_per_v = $&kv_b7_mhz_per_v
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
.endc

.end
