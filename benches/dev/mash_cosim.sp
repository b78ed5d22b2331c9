MASH 1-1 in d_cosim driven by a 40 MHz stand-in for clk_div
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 25

vsupply vdd 0 {vdd}

* clk_div stand-in
vclock clock_source 0 pulse(0 {vdd} 5n 80p 80p 12.42n 25n)
rclock clock_source clock_gate 100
xclock clk_div clock_gate vdd 0 sg13g2_inv_1
cw_clk_div clk_div 0 3f
vreset rst_n 0 pwl(0 0 10n 0 10.08n {vdd})

* modulator
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model modulator d_cosim simulation="ivlng" delay=20p
+ sim_args=["build/cosim/mash_cosim.vvp" "+int=24" "+frac=40960" "+frac_step=42598" "+step_ns=3000"]
aclock [clk_div rst_n] [clk_d rst_d] clock_in
amash [clk_d rst_d] [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d] modulator
acodes [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d]
+ [p0_b p1_b p2_b p3_b s0_b s1_b n0 n1 n2 n3 n4] code_out

* code drivers and their gate loads
xdrive_p0 p0 p0_b vdd 0 sg13g2_buf_1
xdrive_p1 p1 p1_b vdd 0 sg13g2_buf_1
xdrive_p2 p2 p2_b vdd 0 sg13g2_buf_1
xdrive_p3 p3 p3_b vdd 0 sg13g2_buf_1
xdrive_s0 s0 s0_b vdd 0 sg13g2_buf_1
xdrive_s1 s1 s1_b vdd 0 sg13g2_buf_1
xload_p0 p0_load p0 vdd 0 sg13g2_inv_1
xload_p1 p1_load p1 vdd 0 sg13g2_inv_1
xload_p2 p2_load p2 vdd 0 sg13g2_inv_1
xload_p3 p3_load p3 vdd 0 sg13g2_inv_1
xload_s0 s0_load s0 vdd 0 sg13g2_inv_1
xload_s1 s1_load s1 vdd 0 sg13g2_inv_1
cw_p0 p0 0 5f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
cw_p3 p3 0 5f
cw_s0 s0 0 5f
cw_s1 s1 0 5f

.control
tran 0.5n 3.9u

meas tran first_edge when v(clk_div)={vdd/2} rise=1
linearize v(vdd) v(n0) v(n1) v(n2) v(n3) v(n4) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1)
let supply = v(vdd)[0]
let ratio = floor((v(n0) + 2 * v(n1) + 4 * v(n2) + 8 * v(n3) + 16 * v(n4)) / supply + 0.5)
let ratio_p = floor((v(p0) + 2 * v(p1) + 4 * v(p2) + 8 * v(p3)) / supply + 0.5)
let ratio_s = floor((v(s0) + 2 * v(s1)) / supply + 0.5)

* codes read halfway between clk_div rising edges
let period = 25n
let step_time = 3u
let first_step_cycle = ceil((step_time - tran1.first_edge) / period)
let failures = 0
let sum_before = 0
let sum_after = 0
let k = first_step_cycle - 32
while k < first_step_cycle + 32
  let t = tran1.first_edge + (k + 0.5) * period
  let index = floor(t / 0.5n + 0.5)
  let n = -1
  let p = -1
  let s = -1
  let n = ratio[index]
  let p = ratio_p[index]
  let s = ratio_s[index]
  if k < first_step_cycle
    let sum_before = sum_before + n
  else
    let sum_after = sum_after + n
  end
  if (n < 23) | (n > 26) | (4 * p - s ne n)
    let failures = failures + 1
  end
  if k = first_step_cycle
    echo frac 40960 to 42598 from here
  end
  if (k >= first_step_cycle - 20) & (k < first_step_cycle + 20)
    echo cycle $&k N $&n P $&p S $&s
  end
  let k = k + 1
end

* 32-cycle means against INT + FRAC / 65536, within 2/32
let mean_before = sum_before / 32
let mean_after = sum_after / 32
let target_before = 24 + 40960 / 65536
let target_after = 24 + 42598 / 65536
if abs(mean_before - target_before) > 2 / 32
  let failures = failures + 1
end
if abs(mean_after - target_after) > 2 / 32
  let failures = failures + 1
end
if tran1.first_edge < 0
  let failures = failures + 1
end
echo mean_before = $&mean_before
echo mean_after = $&mean_after
echo failures = $&failures
.endc
.end
