poptile bias bench

.param vtop={vdd-0.35}
.options method=trap

* supplies
* The start-up copy has its own supply. The ring copy is unpowered during the start-up run, so its
* length costs no ring edges, and runs from the operating point with the tone.
vsupply vdd 0 {vdd}
vsupply_ring vdd_dc 0 0
vtone vdd_tone vdd_dc dc 0 sin(0 10m 20meg 0)
vground vss 0 0

* enables and reference clock through kit inverters
vpll_en pll_en_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vcp_en cp_en_src 0 pwl(0 0 1 0)
vref ref_src 0 pulse(0 {vdd} 0 75p 75p 12.425n 25n)
rpll_en pll_en_src pll_en_in 100
rcp_en cp_en_src cp_en_in 100
rref ref_src ref_in 100
rref_tone ref_src ref_in_tone 100
xpll_en_drv pll_en_b pll_en_in vdd vss sg13g2_inv_1
xpll_en_buf pll_en pll_en_b vdd vss sg13g2_inv_1
xcp_en_drv cp_en_b cp_en_in vdd vss sg13g2_inv_1
xcp_en_buf cp_en cp_en_b vdd vss sg13g2_inv_1
xrefdrv ref_clk ref_in vdd vss sg13g2_inv_1
xrefdrv_tone ref_clk_tone ref_in_tone vdd_tone vss sg13g2_inv_1

* control voltage at the window top, through the loop filter's resistor onto its C2
vset vset 0 {vtop}
rset vset vctrl 9.4k
xc2 vctrl vss cap_cmim w=49.7u l=49.7u

* start-up copy
* The ring's master is a pmos diode of its width here, because a ring oscillating through the whole
* start-up would cost the bench's budget several times over.
xbias vdd vss ref_clk pll_en vrail ivtoi icpref bias
vsense_ivtoi ivtoi ivtoi_load 0
xvtoi vdd vss vctrl ivtoi_load ictl_load pll_en cp_en vtoi
vsense_ictl ictl ictl_load 0
xmaster1 ictl ictl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmaster2 ictl ictl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
rrail vrail_level vrail 2k
vrail_set vrail_level 0 0.8
vsense_icpref icpref icpref_load 0
xpump icpref_load icpref_load vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ring copy with the supply tone
* vsense_ring reads the ring's supply pin, which carries the master's and the rail source's current.
* The rail current is that minus ictl. Both are bench ammeters and never part of the chain.
xbias_tone vdd_tone vss ref_clk_tone vdd_tone vrail_tone ivtoi_tone icpref_tone bias
xvtoi_tone vdd_tone vss vctrl ivtoi_tone ictl_tone vdd_tone vdd_tone vtoi
vsense_ictl_tone ring_ictl_tone ictl_tone 0
vsense_ring_tone vdd_tone ring_vdd_tone 0
xring_tone ring_vdd_tone vss ring_ictl_tone vss vss vss ring_out_tone vrail_tone ring
xtap_tone ring_tap_tone ring_out_tone vdd_tone vss sg13g2_inv_1
xpump_tone icpref_tone icpref_tone vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* rail current and ictl meters
* Two poles at 100 MHz leave the ring's 1.2 to 1.9 GHz edge currents 300 times smaller. The 20 MHz
* reading is divided by the meters' own gain there.
fmeter_ring 0 meter1_ring vsense_ring_tone 1
fmeter_ictl_ring meter1_ring 0 vsense_ictl_tone 1
rmeter1_ring meter1_ring 0 1k
cmeter1_ring meter1_ring 0 1.5915p
emeter_ring meter2_in_ring 0 meter1_ring 0 1
rmeter2_ring meter2_in_ring meter_rail 1k
cmeter2_ring meter_rail 0 1.5915p
fmeter_ictl1 0 ictl1 vsense_ictl_tone 1
rictl1 ictl1 0 1k
cictl1 ictl1 0 1.5915p
eictl ictl2_in 0 ictl1 0 1
rictl2 ictl2_in meter_ictl 1k
cictl2 meter_ictl 0 1.5915p

* wire loads
cw_ivtoi ivtoi vss 10f
cw_icpref icpref vss 40f
cw_ictl ictl vss 5f
cw_vrail vrail vss 5f
cw_ref_clk ref_clk vss 20f
cw_pll_en pll_en vss 20f
cw_cp_en cp_en vss 10f
cw_ivtoi_tone ivtoi_tone vss 10f
cw_icpref_tone icpref_tone vss 40f
cw_ictl_tone ictl_tone vss 5f
cw_vrail_tone vrail_tone vss 5f
cw_ring_out_tone ring_out_tone vss 3f
cw_ref_clk_tone ref_clk_tone vss 20f

.ic v(ring_out_tone)=0

.control
setplot const
let failed = 0
let vddv = @vsupply[dc]
let t_ivtoi = 1
let t_icpref = 1
let t_ictl = 1
let cp_step_pct = 100
let ivtoi_ua = -1
let icpref_ua = -1
let ictl_ua = -1
let rail_ua = -1
let ripple_pct = 100
let ictl_ripple_pct = 100

* start-up from pll_en
* Each current is averaged over windows of ten reference periods, and a settling time is the end
* of the last window more than 0.1% from the final value.
let cp_rise = 10u
let cp_end = cp_rise + 0.1n
alter @vcp_en[pwl] = [ 0 0 $&cp_rise 0 $&cp_end $&vddv ]
tran 2n 12u 0 5n
let window = 250n
let nwin = 48
let ivw = vector(nwin)
let icw = vector(nwin)
let itw = vector(nwin)
let k = 0
while k < nwin
  let ta = k * window
  let tb = ta + window
  let m_iv = 0
  let m_ic = 0
  let m_it = 0
  meas tran m_iv avg i(vsense_ivtoi) from=$&ta to=$&tb > /dev/null
  meas tran m_ic avg i(vsense_icpref) from=$&ta to=$&tb > /dev/null
  meas tran m_it avg i(vsense_ictl) from=$&ta to=$&tb > /dev/null
  let ivw[k] = m_iv
  let icw[k] = m_ic
  let itw[k] = m_it
  let k = k + 1
end

* final values
* At slow both outputs still creep toward their final values at the end of the run, so each is
* extrapolated from its last five windows while its steps shrink geometrically.
let iv_final = ivw[nwin - 1]
let iv_step = ivw[nwin - 1] - ivw[nwin - 3]
let iv_before = ivw[nwin - 3] - ivw[nwin - 5]
if iv_before ne 0
  let iv_ratio = iv_step / iv_before
  if iv_ratio > 0 and iv_ratio < 0.9
    let iv_final = iv_final + iv_step * iv_ratio / (1 - iv_ratio)
  end
end
let ic_final = icw[nwin - 1]
let ic_step = icw[nwin - 1] - icw[nwin - 3]
let ic_before = icw[nwin - 3] - icw[nwin - 5]
if ic_before ne 0
  let ic_ratio = ic_step / ic_before
  if ic_ratio > 0 and ic_ratio < 0.9
    let ic_final = ic_final + ic_step * ic_ratio / (1 - ic_ratio)
  end
end
let it_final = itw[nwin - 1]
if iv_final <= 0 or ic_final <= 0 or it_final <= 0
  echo error: a bias output carries no current at the end of the start-up run
  let failed = 1
end
let t_ivtoi = 0
let t_icpref = 0
let t_ictl = 0
let k = 0
while k < nwin
  if abs(ivw[k] / iv_final - 1) > 1e-3
    let t_ivtoi = (k + 1) * window
  end
  if abs(icw[k] / ic_final - 1) > 1e-3
    let t_icpref = (k + 1) * window
  end
  if abs(itw[k] / it_final - 1) > 1e-3 and (k + 1) * window <= cp_rise
    let t_ictl = (k + 1) * window
  end
  let k = k + 1
end

* step of ictl when the bypass opens
let k_cp = floor(cp_rise / window)
let cp_step_pct = 0
let k = k_cp
while k < nwin
  let dev = 100 * abs(itw[k] / itw[k_cp - 1] - 1)
  if dev > cp_step_pct
    let cp_step_pct = dev
  end
  let k = k + 1
end
let ivtoi_ua = 1e6 * iv_final
let icpref_ua = 1e6 * ic_final

* supply tone, one settled state
* The ring copy starts from the operating point, where ivtoi already has its final value because it
* comes from the core alone. The 20 MHz part of each current is read over two tone periods after
* 50 ns, less the straight line through the means of the two periods. The start-up copy is
* unpowered for this run.
alter vsupply dc = 0
alter vsupply_ring dc = $&vddv
tran 20p 150n 0 20p
let m_first = 0
let m_second = 0
let m_sin = 0
let m_cos = 0
let m_ictl_first = 0
let m_ictl_second = 0
let m_ictl_sin = 0
let m_ictl_cos = 0
let w = 2 * pi * 20e6
let tc = time - 100n
let rail = v(meter_rail)
let ictl_t = v(meter_ictl)
meas tran m_first avg rail from=50n to=100n > /dev/null
meas tran m_second avg rail from=100n to=150n > /dev/null
meas tran m_ictl_first avg ictl_t from=50n to=100n > /dev/null
meas tran m_ictl_second avg ictl_t from=100n to=150n > /dev/null
let rail_line = (m_first + m_second) / 2 + (m_second - m_first) * tc / 50n
let ictl_line = (m_ictl_first + m_ictl_second) / 2 + (m_ictl_second - m_ictl_first) * tc / 50n
let rail_sin = (rail - rail_line) * sin(w * time)
let rail_cos = (rail - rail_line) * cos(w * time)
let ictl_sin = (ictl_t - ictl_line) * sin(w * time)
let ictl_cos = (ictl_t - ictl_line) * cos(w * time)
meas tran m_sin avg rail_sin from=50n to=150n > /dev/null
meas tran m_cos avg rail_cos from=50n to=150n > /dev/null
meas tran m_ictl_sin avg ictl_sin from=50n to=150n > /dev/null
meas tran m_ictl_cos avg ictl_cos from=50n to=150n > /dev/null
let m_rail = (m_first + m_second) / 2
let m_ictl = (m_ictl_first + m_ictl_second) / 2
if m_rail <= 0 or m_ictl <= 0 or m_sin = 0 or m_cos = 0
  echo error: no rail current or no tone in the rail current
  let failed = 1
end
let meter_gain = 1 / (1 + (20e6 / 100e6)^2)
let rail_ua = 1e3 * m_rail
let ictl_ua = 1e3 * m_ictl
let ripple_pct = 100 * 4 * sqrt(m_sin^2 + m_cos^2) / meter_gain / m_rail
let ictl_ripple_pct = 100 * 4 * sqrt(m_ictl_sin^2 + m_ictl_cos^2) / meter_gain / m_ictl

if failed
  let ripple_pct = 100
  let cp_step_pct = 100
  let t_ivtoi = 1
  let t_icpref = 1
  let t_ictl = 1
end
let ivtoi_start_us = 1e6 * (t_ivtoi - 0.1u)
let icpref_start_us = 1e6 * (t_icpref - 0.1u)
let ictl_start_us = 1e6 * (t_ictl - 0.1u)
let start_us = ivtoi_start_us
if icpref_start_us > start_us
  let start_us = icpref_start_us
end
echo "start-up from pll_en at 0.1 us, cp_en at $&cp_rise s"
echo ivtoi_ua = $&ivtoi_ua
echo icpref_ua = $&icpref_ua
echo ivtoi_start_us = $&ivtoi_start_us
echo icpref_start_us = $&icpref_start_us
echo ictl_start_us = $&ictl_start_us
echo start_us = $&start_us
echo cp_step_pct = $&cp_step_pct
echo ictl_ua = $&ictl_ua
echo rail_ua = $&rail_ua
echo ictl_ripple_pct = $&ictl_ripple_pct
echo ripple_pct = $&ripple_pct
.endc

.end
