# Block interfaces

Every analog leaf is one subcircuit in circuits/, named as its file. The top subcircuit poptile (circuits/poptile.sp) only connects them. Port order is the order given here. Logic levels are full vdd swing unless a row says otherwise, and every control input is static during a run unless it is marked as a clock.

## Top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5% |
| ref_clk | input, clock | 40 MHz reference |
| pll_en | input | high enables the bias, the vtoi, the pump's mirrors, the buffer's level shifter and the window comparator, low holds clk_pre and clk_ret low |
| cp_en | input | low holds the PFD in reset and steers both pump branches to the dummy |
| force_mid | input | high forces the C1 node and vctrl to vmid = vdd b/(a+b), where a and b are the force network's top and bottom legs |
| band0 band1 band2 | input | ring capacitor bank code, band0 the LSB, 0 is the fastest band |
| icp0 ... icp6 | input | pump DAC code, 0.75 uA a step, icp0 the LSB |
| clk_en | input | tile clock enable, latched on the ring clock |
| p0 p1 p2 p3 | input | program count P (3 to 8), p0 the LSB |
| s0 s1 | input | swallow count S (0 to 3), s0 the LSB |
| clk_out | output | tile clock into 100 fF |
| clk_div | output, clock | retimed divider output, N = 4P - S ring cycles a period |
| div_en | input | low holds the prescaler and the counters in reset. It is low whenever pll_en is low and rises on a ref_clk edge, so that a count starts from that edge |
| force_low | input | high with force_mid adds a copy of the bottom leg and forces C1 and vctrl to vdd b/(2a+b), about vdd/3. It is raised only together with force_mid |
| force_high | input | high with force_mid adds a copy of the top leg and forces C1 and vctrl to 2 vdd b/(a+2b), about 2 vdd/3. It is raised only together with force_mid |
| vctrl_high | output | high while vctrl is above the window top, low while pll_en is low |
| vctrl_low | output | high while vctrl is below the window bottom, low while pll_en is low |

## Leaves

| Subcircuit | Ports |
|---|---|
| bias | vdd vss ref_clk pll_en vrail ivtoi icpref |
| vtoi | vdd vss vctrl ibias ictl pll_en |
| ring | vdd vss ictl b0 b1 b2 out vrail |
| buffer | vdd vss in pll_en clk_en clk_out clk_pre clk_ret |
| prescaler | vdd vss clk mc rstb pout |
| counters | vdd vss pclk p0 p1 p2 p3 s0 s1 rstb mc dout |
| retime | vdd vss clk d q |
| pfd | vdd vss ref div cp_en up upb dn dnb |
| cp | vdd vss up upb dn dnb cp_en icpref i0 i1 i2 i3 i4 i5 i6 out pll_en |
| filter | vdd vss vctrl force_mid force_low force_high |
| window | vdd vss vctrl pll_en vctrl_high vctrl_low |

## Signals between leaves

| Net | From | To | Description |
|---|---|---|---|
| ivtoi | bias | vtoi ibias | 10 uA sourced by the bias into the vtoi's NMOS diode |
| icpref | bias | cp | switched-capacitor unit current, Csc x V(vrail) x fref, sourced into the pump's NMOS diode; 8 DAC steps (6 uA) at typical |
| vrail | ring | bias | common rail of the ring's inverters, sensed on a gate only |
| ictl | vtoi | ring | current sunk from the ring's two-unit diode-connected PMOS master, Ioff + vctrl / R, clamped at the window top; the rail source is 1.5 times ictl |
| ring_out | ring out | buffer in | ring tap, swinging from vss to vrail |
| clk_pre | buffer | prescaler clk | full-swing ring clock, never gated |
| clk_ret | buffer | retime clk | full-swing ring clock, never gated |
| mc | counters | prescaler | high selects divide by 3, low divide by 4 |
| pout | prescaler | counters pclk | prescaler output |
| dout | counters | retime d | end of count, once every N ring cycles |
| up, upb, dn, dnb | pfd | cp | pump commands and their complements, active high |
| vctrl | cp out, filter | vtoi, window | control voltage, window 7/24 to 17/24 of vdd, the window comparator's taps |

## Modulator co-simulation

The MASH 1-1 (rtl/mash.sv, module mash) runs inside the ngspice transient through the d_cosim code model with Icarus Verilog (simulation="ivlng"). The same RTL that goes to synthesis is compiled unchanged under a bench wrapper, benches/cosim/mash_cosim.sv (module mash_cosim), which splits the codes into single-bit ports and takes INT, FRAC and the fraction step from the deck.

### mash ports

| Port | Direction | Description |
|---|---|---|
| clk_div | input, clock | retimed divider output, every register updates on its rising edge |
| rst_n | input | asynchronous reset, active low |
| int_code[4:0] | input | INT, 13 to 25 |
| frac[15:0] | input | FRAC, N = INT + FRAC / 65536 on average |
| dither | input | high adds an LFSR bit to the first accumulator's input |
| ratio[4:0] | output | N, registered, INT - 1 to INT + 2 |
| ratio_p[3:0] | output | P = ceil(N / 4), registered |
| ratio_s[1:0] | output | S = 4P - N, registered |

The outputs change right after a clk_div rising edge, so the divider has a whole reference period to take them up. In reset every output holds the RESET_RATIO parameter (24, so P = 6 and S = 0) and both accumulators are cleared.

### Build

The wrapper file must come first, because mash inherits its `timescale 1ps/1ps`.

```
mkdir -p build/cosim
iverilog -g2012 -s mash_cosim -o build/cosim/mash_cosim.vvp benches/cosim/mash_cosim.sv rtl/mash.sv
```

### Deck lines

A deck instantiates the modulator with the lines below. Node names other than the poptile ports (clk_div, p0 to p3, s0, s1, vdd, vss) are free. Under signoff the kit buffers come from the kit cells that signoff adds, so the deck includes no cell library.

```
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model code_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model modulator d_cosim simulation="ivlng" delay=20p
+ sim_args=["build/cosim/mash_cosim.vvp" "+int=24" "+frac=40960" "+frac_step=42598" "+step_ns=3000"]

aclock [clk_div rst_n] [clk_d rst_d] clock_in
amash [clk_d rst_d] [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d] modulator
acodes [p0_d p1_d p2_d p3_d s0_d s1_d n0_d n1_d n2_d n3_d n4_d]
+ [p0_b p1_b p2_b p3_b s0_b s1_b n0 n1 n2 n3 n4] code_out

xdrive_p0 p0 p0_b vdd vss sg13g2_buf_1
xdrive_p1 p1 p1_b vdd vss sg13g2_buf_1
xdrive_p2 p2 p2_b vdd vss sg13g2_buf_1
xdrive_p3 p3 p3_b vdd vss sg13g2_buf_1
xdrive_s0 s0 s0_b vdd vss sg13g2_buf_1
xdrive_s1 s1 s1_b vdd vss sg13g2_buf_1
```

rst_n is an analog node driven by the deck (for example `vreset rst_n vss pwl(0 0 10n 0 10.08n {vdd})`), or tied to vdd. The kit buffers give the divider's p and s inputs a real driver in place of the bridge's ideal source. The nodes n0 to n4 carry N for logging only (N = v(n0) + 2 v(n1) + 4 v(n2) + 8 v(n3) + 16 v(n4), in units of vdd).

d_cosim connects ports by position, inputs first and outputs second, in the wrapper's declaration order.

| Position | Wrapper port | Deck node | Meaning |
|---|---|---|---|
| input 1 | clk | clk_d | clk_div through the adc_bridge |
| input 2 | rst_n | rst_d | reset, active low |
| output 1 to 4 | p0 p1 p2 p3 | p0_d to p3_d | P, p0 the LSB |
| output 5, 6 | s0 s1 | s0_d s1_d | S, s0 the LSB |
| output 7 to 11 | n0 n1 n2 n3 n4 | n0_d to n4_d | N, n0 the LSB |

### Codes and the fraction step

The codes are plusargs in sim_args, after the compiled file's path. Each value is a decimal integer.

| Plusarg | Required | Effect |
|---|---|---|
| +int= | yes | INT |
| +frac= | yes | FRAC from the start |
| +dither= | no | 1 turns dither on, default 0 |
| +frac_step= | no | FRAC after the step |
| +step_ns= | with +frac_step | time of the step in ns of simulation time |

The step takes effect at the first clk_div rising edge after the step time. A missing +int or +frac stops the Icarus simulation with a fatal message while ngspice runs on with the codes frozen at their reset values, so a deck must check its ratio log rather than trust the run's exit code. The first element of sim_args is a path relative to the working directory of ngspice, so a generated deck should write it as an absolute path.

### Timing

The codes change about 55 ps after clk_div crosses vdd/2 (20 ps in the adc_bridge, 20 ps in d_cosim and half of the 20 ps edge). d_cosim sets its inputs before the Verilog processes start waiting, so a rst_n held low from t = 0 makes no edge. The wrapper therefore pulses the modulator's reset for 1 ps at the start, whatever rst_n does. The codes read 0 for the first 30 to 80 ps, depending on the time step, and then hold the reset values until the first clk_div rising edge after rst_n is high. With rst_n tied to vdd the first 32 ratios after that edge still sum to 788 (24.625 on average) at FRAC 40960.

### Phase-domain wrapper

The lock bench's settling run has no ring waveform, so its divider is made from the ring phase. A second wrapper, benches/cosim/mash_phase.sv (module mash_phase), runs the same mash and outputs the count end c0 to c14 (c0 the LSB) and N as n0 to n4. The count end is the number of ring cycles from the start of the run to the end of the count in progress. It starts at 24 and, at each rising edge of clk, adds the ratio that the modulator presented after the edge before, which is the one-period latency of the counters. It is built as mash_cosim is, with `-s mash_phase`, and takes the same plusargs. The deck places its divider edge where the ring phase, less the divider delay, crosses the count end, and must not let the output fall while the count end moves, because d_cosim changes the bits one by one. d_cosim passes on changes only, so the count end leaves its unknown state together with the 1 ps reset pulse, and reads 0 in the deck until then.

| Position | Wrapper port | Meaning |
|---|---|---|
| input 1, 2 | clk, rst_n | as in mash_cosim |
| output 1 to 15 | c0 ... c14 | count end, c0 the LSB |
| output 16 to 20 | n0 ... n4 | N, n0 the LSB |

### Demonstration deck

benches/dev/mash_cosim.sp drives the wrapper from a 40 MHz pulse source through 100 ohm and a kit inverter, with the deck lines above and a step from FRAC 40960 to 42598 at 3 us. It prints N, P and S for the 20 cycles on either side of the step and the mean of N over the 32 cycles on either side. It is run by hand from the repository root after the build, at the typical corner, with PDK_ROOT set and an ngspice init file that loads the kit's PSP103 model and puts the kit's standard-cell SPICE folder on sourcepath.

```
SPICE_USERINIT_DIR=<folder of that init file> ngspice -b benches/dev/mash_cosim.sp
```

| Figure | Result | Accepted |
|---|---|---|
| mean_before | 24.625 | within 2/32 of 24.625 |
| mean_after | 24.6562 | within 2/32 of 24 + 42598/65536 |
| failures | 0 | 0 (range, decode and mean checks) |

## Logic

The logic is one synthesisable SystemVerilog top, module poptile_logic in rtl/poptile_logic.sv, with its submodules in rtl/. It runs on two clocks: ref_clk, and clk_div from the retime flop. The loop model Verilates the same files.

| Port | Direction | Description |
|---|---|---|
| ref_clk | input, clock | 40 MHz reference; registers, sequencer, band search, pump table, lock detector and hop control |
| clk_div | input, clock | retimed divider output; MASH, ratio register, hop ramp and reference watchdog |
| rst_n | input | asynchronous reset, active low |
| reg_addr[2:0] | input | register address |
| reg_wdata[15:0] | input | write data, taken on the ref_clk rising edge while reg_we is high |
| reg_we | input | write enable |
| vctrl_high, vctrl_low | input | window comparator outputs, synchronised on ref_clk |
| reg_rdata[15:0] | output | read data of reg_addr, combinational |
| locked, busy, cal_fail, lol | output | status, on ref_clk |
| pll_en, div_en, cp_en, force_mid, force_low, force_high, clk_en | output | to the analog blocks, on ref_clk; div_en low holds the divider and clears the MASH |
| band[2:0] | output | ring band, 0 the fastest |
| icp[6:0] | output | pump DAC code |
| ratio_p[3:0], ratio_s[1:0] | output | P and S, on clk_div, N = 4P - S |

| Address | Register | Bits |
|---|---|---|
| 0 | INT | [4:0] target integer, 13 to 25 |
| 1 | FRAC | [15:0] target fraction |
| 2 | BAND | [2:0] searched band, or the written band while band_override is set |
| 3 | ICP | [6:0] pump code from the table, or the written code while icp_override is set |
| 4 | CTRL | [0] enable, [1] hop (self-clearing), [2] band_override, [3] icp_override, [4] dither, [5] auto_relock |
| 5 | STATUS | [0] locked, [1] busy, [2] cal_fail, [3] lol, [4] bad_code (read only) |
| 6 | REACH_SELECT | [3:1] band, [0] end (0 low, 1 high) of the stored reach that REACH reads |
| 7 | REACH | [9:0] stored reach count of the selected band and end, one count per 3.75 MHz (read only) |

A ratio presented on ratio_p and ratio_s after a clk_div rising edge is loaded by the counters at the end of the next divider period, so it sets the length of the period after that (a latency of one divider period).

The pump table is module pump_table in rtl/pump_table.sv, whose whole body is the generated file rtl/pump_table.svh, pulled in with `include. The included text must drive the output code from the three inputs for every input value combinationally (for example an always_comb case with a default).

| Port | Direction | Description |
|---|---|---|
| band[2:0] | input | band in use, 0 the fastest |
| int_code[4:0] | input | INT of the running target |
| frac_top[1:0] | input | FRAC[15:14] of the running target |
| code[6:0] | output | pump DAC code |

## Model parameter file

The model bench measures the blocks at its corner and writes one text file, which the loop model reads. Every line is a key and its values, separated by spaces; `#` starts a comment. Units are SI (V, A, Hz, ohm, F, s). A key that the model needs and the file lacks is an error, and so is a line that does not parse.

| Key | Values | Meaning |
|---|---|---|
| corner | name | corner of the benches |
| vdd, temp | number | supply (V) and temperature (C) |
| fref | Hz | reference frequency |
| window | low high | vctrl window (V) |
| vmid | V | level that the force network holds, measured |
| bands | band numbers | optional: the bands measured, where a file holds fewer than eight (the lock bench's file names its searched band alone); tune and rail lines are then given for those bands only, and the model refuses the others |
| tune | band, then vctrl f pairs | tuning curve of one band, ascending vctrl, at least five points spanning the window; one line a band, eight lines unless a bands line names fewer |
| pump | code i_up i_dn | pump output current magnitudes at one code with the bias in the deck, at vmid; several lines |
| rail | band, then vctrl and rail pairs | ring rail of one band over the window, ascending vctrl, at least five points spanning it; one line a band, eight lines, together with pump_rail or not at all |
| pump_rail | V | ring rail at which the pump lines were measured; the pump's unit current is scaled by the rail over this |
| pump_leak | A | current into vctrl with cp_en low, positive charging |
| filter_r, filter_c1, filter_c2 | ohm, F, F | the filter's passives at the corner and temperature |
| force_tau | s | time constant of C1 towards vmid while force_mid is high |
| pfd_reset | s | width of the UP and DN overlap with reference and divider in phase |
| pump_charge | band code vctrl, then lag and charge pairs | the pump's charge into vctrl in one reference period (C) against the divider edge's lag behind the reference (s), lags ascending, at least three on each side and one at zero, the charge rising with the lag; from the model bench's sweep at the noise point's band, vctrl and code, with the bias, PFD and pump in the deck. The model bench always writes it; the model takes the DC currents from a file without it |
| divider_delay | s | from the ring edge that ends a count to the clk_div rising edge |
| feed_tau | s | pole between vctrl and the ring's frequency, set by the filtered current into the ring's master |
| noise keys | | written by the noise measurement and described with it |

### Noise keys

The noise measurement (benches/model/noise.cpp) runs at the band and vctrl that give 985 MHz at the corner, with the pump code of the table, and appends the keys below. Each spectrum is a list of frequency and density pairs at ascending offsets, single-sided. Every jitter figure built from these keys is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

The ring's phase noise is free-running. Its impulse sensitivity function comes from one transient of the ring chain with 20 charge kicks of 2 fC into n2 at phases spread over the cycle, then 4 into the rail, each 6 cycles apart, read as the lasting shift of the n2 edges against an unkicked run of the same deck. The device noise comes from .noise at the cycle's bias points, with out, n2, n3 and the rail held at their levels at each kick's phase through noiseless 1 ohm resistors, so that each device's short-circuit noise current into n2 is read alone. A device acts through the sensitivity of n2 less that of the node its current leaves (the rail for the stages' pmos). White noise enters through the cycle mean of the sensitivity squared times the density at 1 GHz, and flicker noise through the squared cycle mean of the sensitivity times the root of the density above that floor, device by device. The three stages are alike apart from the buffer's 40 fF input on out, so n2's share is counted three times. The larger load on out lowers its sensitivity, so this overstates out's share a little. The other sources are .noise at the lock point, with the ring's nodes held at their cycle means.

| Key | Values | Meaning |
|---|---|---|
| noise_carrier | Hz | ring frequency at the measured point |
| noise_point | band vctrl code | band, vctrl (V) and pump code of that point |
| noise_ring | f S pairs | free-running ring phase noise S_phi (rad^2/Hz) |
| noise_pump | f S pairs | pump output current noise (A^2/Hz) with UP and DN both on, bias in the deck, output held at vctrl |
| noise_pump_single | f S pairs | the same with one branch on, the mean of UP alone and DN alone |
| noise_pump_current | A | UP current in the noise deck |
| noise_filter_r | f S pairs | noise voltage in series with the filter resistor (V^2/Hz) |
| noise_vctrl | f S pairs | bias, vtoi and the ring's current source referred to vctrl (V^2/Hz) |
| noise_isf | node, then phase shift pairs | lasting timing shift of the ring's edges per charge kicked into that ring node (s/C, positive late), phase 0 to 1 from a rising mid-swing crossing of n2; one line a node, for the record |

The loop model shapes each device source by its transfer to the output: the ring's phase noise high-passed by the loop, the pump current low-passed, the resistor and vctrl noise through the filter and the ring's gain. This linear loop takes the sampled loop's pump gain (doc/model.md, Pump gain). The modulator's quantization comes from the event-driven loop itself, with the Verilated MASH and dither as the chip runs them and no device noise. The loop is preset at the 985 MHz vctrl with the divider at the static offset and settles for 4000 reference cycles. Its output phase is then recorded for 40,000 cycles (1 ms), sampled half a reference period after each rising edge, where the pump is idle. The record's Welch spectrum (Hann segments of 4096 cycles, 9.8 kHz bins) is summed bin by bin from 10 kHz to 20 MHz. Because the pump's charge is nonlinear and offset in the lag, this term includes the modulator's high-frequency noise folded into the band, which a linear loop leaves out. A record in which a reference cycle holds no divider edge, or more than one, or the divider strays more than 2.5 VCO periods from the reference, fails the estimate. The quantization of the linear loop, from the MASH's own ratio sequence, is printed beside it and is not in the total. The run takes about 0.1 CPU seconds. The pump is taken to carry its both-on noise for the PFD reset width and its single-branch noise for the mean quantization phase error each reference cycle. The noise deck holds ref_clk still, so the bias's switched-capacitor trim does not act and the pump runs at about three quarters of its current in the loop. Its densities are therefore scaled in proportion to the pump current that the model takes at the code.
