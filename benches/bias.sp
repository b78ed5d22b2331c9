poptile bias bench

.options method=trap reltol=1e-4

* two copies, quiet and with a supply tone, on one time grid
* The tone copy's currents minus the quiet copy's leave only the tone's effect, because both copies
* share every time point and the 40 MHz ripple of the switched capacitor cancels.
vramp vdd_quiet 0 pwl(0 0 1u {vdd})
vtone vdd_tone vdd_quiet sin(0 10m 20meg 0)
vground vss 0 0
ven pll_en 0 pwl(0 0 1u {vdd})

* reference clock through kit inverters
vref ref_src 0 pulse(0 {vdd} 0 75p 75p 12.425n 25n)
rref_quiet ref_src ref_in_quiet 100
rref_tone ref_src ref_in_tone 100
xrefdrv_quiet ref_clk_quiet ref_in_quiet vdd_quiet vss sg13g2_inv_1
xrefdrv_tone ref_clk_tone ref_in_tone vdd_tone vss sg13g2_inv_1

* ring rail and control voltage
* The resistor stands in for the rail's source impedance, about the inverse gm of the ring's stages.
vrail_set vrail_set 0 0.8
rrail_quiet vrail_set vrail_quiet 2k
rrail_tone vrail_set vrail_tone 2k
vctrl_set vctrl 0 {vdd/2}

* bias copies and their loads
* The vtoi loads ivtoi. icpref sinks into an nmos diode of w=2u l=2u in place of the pump's input,
* and ictl goes to a pmos diode in place of the ring's master.
xbias_quiet vdd_quiet vss ref_clk_quiet pll_en vrail_quiet ivtoi_quiet icpref_quiet bias
vsense_ivtoi_quiet ivtoi_quiet ivtoi_load_quiet 0
xvtoi_quiet vdd_quiet vss vctrl ivtoi_load_quiet ictl_quiet pll_en vtoi
xmaster_quiet ictl_quiet ictl_quiet vdd_quiet vdd_quiet sg13_lv_pmos w=20u l=0.26u ng=4 ad=3.8p as=5.44p pd=20.76u ps=27.44u
vsense_icpref_quiet icpref_quiet icpref_load_quiet 0
xpump_quiet icpref_load_quiet icpref_load_quiet vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xbias_tone vdd_tone vss ref_clk_tone pll_en vrail_tone ivtoi_tone icpref_tone bias
vsense_ivtoi_tone ivtoi_tone ivtoi_load_tone 0
xvtoi_tone vdd_tone vss vctrl ivtoi_load_tone ictl_tone pll_en vtoi
xmaster_tone ictl_tone ictl_tone vdd_tone vdd_tone sg13_lv_pmos w=20u l=0.26u ng=4 ad=3.8p as=5.44p pd=20.76u ps=27.44u
vsense_icpref_tone icpref_tone icpref_load_tone 0
xpump_tone icpref_load_tone icpref_load_tone vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* current meters
* Each sensed current is copied into 1 kohm with a 200 MHz pole, standing in for the bandwidth of
* the next stage's input mirror, so the ripple figures leave out the picosecond charge spikes.
fmeter_ivtoi_quiet 0 meter_ivtoi_quiet vsense_ivtoi_quiet 1
rmeter_ivtoi_quiet meter_ivtoi_quiet 0 1k
cmeter_ivtoi_quiet meter_ivtoi_quiet 0 0.8p
fmeter_ivtoi_tone 0 meter_ivtoi_tone vsense_ivtoi_tone 1
rmeter_ivtoi_tone meter_ivtoi_tone 0 1k
cmeter_ivtoi_tone meter_ivtoi_tone 0 0.8p
fmeter_icpref_quiet 0 meter_icpref_quiet vsense_icpref_quiet 1
rmeter_icpref_quiet meter_icpref_quiet 0 1k
cmeter_icpref_quiet meter_icpref_quiet 0 0.8p
fmeter_icpref_tone 0 meter_icpref_tone vsense_icpref_tone 1
rmeter_icpref_tone meter_icpref_tone 0 1k
cmeter_icpref_tone meter_icpref_tone 0 0.8p

* wire loads
cw_ivtoi_quiet ivtoi_quiet vss 10f
cw_icpref_quiet icpref_quiet vss 40f
cw_ictl_quiet ictl_quiet vss 5f
cw_vrail_quiet vrail_quiet vss 5f
cw_ref_clk_quiet ref_clk_quiet vss 20f
cw_ivtoi_tone ivtoi_tone vss 10f
cw_icpref_tone icpref_tone vss 40f
cw_ictl_tone ictl_tone vss 5f
cw_vrail_tone vrail_tone vss 5f
cw_ref_clk_tone ref_clk_tone vss 20f

.control
setplot const
let vddv = 0
let failed = 0
let iv_early = -1
let ic_early = -1
let iv_final = -1
let ic_final = -1
let iv_slow = -1
let iv_ripple_pct = 100
let ic_ripple_pct = 100
let ivtoi_ua = -1
let icpref_ua = -1
let ripple_pct = 100
let ref_ripple_ppm = 1e6
let off_na = 1e6
let start_ok = 0
let pw = @vramp[pwl]
let vddv = pw[3]

* 1 us ramp
* Both outputs are read 5 us after the ramp ends, and ivtoi is checked against its value after the
* 1 ms ramp, which is settled. The tone is read over the last 0.2 us, four of its periods, where
* the ivtoi difference that sets the figure no longer moves.
tran 1n 6.7u 0 1n
let m_iv_early = -1
let m_ic_early = -1
let m_iv_final = -1
let m_ic_final = -1
let m_pv_mean = 0
let m_pc_mean = 0
let m_pv_low = 1
let m_pv_high = -1
let m_dv_low = 1
let m_dv_high = -1
let m_dc_low = 1
let m_dc_high = -1
meas tran m_iv_early avg i(vsense_ivtoi_quiet) from=6u to=6.1u
meas tran m_ic_early avg i(vsense_icpref_quiet) from=6u to=6.1u
meas tran m_iv_final avg i(vsense_ivtoi_quiet) from=6.6u to=6.7u
meas tran m_ic_final avg i(vsense_icpref_quiet) from=6.6u to=6.7u
meas tran m_pv_mean avg v(meter_ivtoi_quiet) from=6.5u to=6.7u
meas tran m_pc_mean avg v(meter_icpref_quiet) from=6.5u to=6.7u
meas tran m_pv_low min v(meter_ivtoi_quiet) from=6.5u to=6.7u
meas tran m_pv_high max v(meter_ivtoi_quiet) from=6.5u to=6.7u
let delta_ivtoi = v(meter_ivtoi_tone) - v(meter_ivtoi_quiet)
let delta_icpref = v(meter_icpref_tone) - v(meter_icpref_quiet)
meas tran m_dv_low min delta_ivtoi from=6.5u to=6.7u
meas tran m_dv_high max delta_ivtoi from=6.5u to=6.7u
meas tran m_dc_low min delta_icpref from=6.5u to=6.7u
meas tran m_dc_high max delta_icpref from=6.5u to=6.7u
if m_iv_final <= 0 or m_ic_final <= 0 or m_iv_early <= 0 or m_ic_early <= 0
  echo error: no output current in the 1 us ramp run
  let failed = 1
end
if m_pv_mean = 0 or m_pc_mean = 0 or m_pv_high < m_pv_low or m_dv_high < m_dv_low or m_dc_high < m_dc_low
  echo error: a ripple measure found nothing
  let failed = 1
end
let iv_early = m_iv_early
let ic_early = m_ic_early
let iv_final = m_iv_final
let ic_final = m_ic_final
let iv_ripple_pct = 100 * (m_dv_high - m_dv_low) / abs(m_pv_mean)
let ic_ripple_pct = 100 * (m_dc_high - m_dc_low) / abs(m_pc_mean)
let ref_ripple_ppm = 1e6 * (m_pv_high - m_pv_low) / abs(m_pv_mean)

* pll_en low
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vref[pulse] = [ 0 $&vddv 1 75p 75p 12.425n 25n ]
tran 1n 2u 0 20n
let m_iv_off = 1
let m_ic_off = 1
meas tran m_iv_off avg i(vsense_ivtoi_quiet) from=1.5u to=2u
meas tran m_ic_off avg i(vsense_icpref_quiet) from=1.5u to=2u
let off_na = 1e9 * abs(m_iv_off)
if abs(m_ic_off) > abs(m_iv_off)
  let off_na = 1e9 * abs(m_ic_off)
end

* 1 ms ramp
* The reference stays low and the tone is off so that the run is short, and only ivtoi is read.
* The last point of pll_en is a breakpoint that puts time points in the measuring window.
alter @ven[pwl] = [ 0 0 1m $&vddv 1.002m $&vddv ]
alter @vramp[pwl] = [ 0 0 1m $&vddv ]
alter @vtone[sin] = [ 0 0 20meg 0 ]
tran 1n 1.0021m 0 1u
let m_iv_slow = -1
meas tran m_iv_slow avg i(vsense_ivtoi_quiet) from=1.002m to=1.0021m
if m_iv_slow <= 0
  echo error: no output current in the 1 ms ramp run
  let failed = 1
end
let iv_slow = m_iv_slow

* figures
let ivtoi_ua = 1e6 * iv_final
let icpref_ua = 1e6 * ic_final
let ripple_pct = iv_ripple_pct
if ic_ripple_pct > iv_ripple_pct
  let ripple_pct = ic_ripple_pct
end
let start_ok = 1
if abs(iv_early / iv_slow - 1) > 0.02
  let start_ok = 0
end
if failed
  let start_ok = 0
  let ripple_pct = 100
  let ref_ripple_ppm = 1e6
  let off_na = 1e6
end
echo "ivtoi $&iv_early A at 6 us, $&iv_final A at 6.7 us, $&iv_slow A after the 1 ms ramp"
echo "icpref $&ic_early A at 6 us, $&ic_final A at 6.7 us"
echo "supply ripple: ivtoi $&iv_ripple_pct %, icpref $&ic_ripple_pct %"
echo ivtoi_ua = $&ivtoi_ua
echo icpref_ua = $&icpref_ua
echo ripple_pct = $&ripple_pct
echo ref_ripple_ppm = $&ref_ripple_ppm
echo start_ok = $&start_ok
echo off_na = $&off_na
.endc

.end
