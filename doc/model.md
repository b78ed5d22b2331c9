# Loop model

The loop model is an event-driven simulator of the whole PLL around the Verilated logic (tools/model/, C++17). The analog blocks are reduced to the quantities that the model bench measures at one corner and writes into the model parameter file (see Block interfaces, Model parameter file). The logic is the RTL of rtl/ unchanged, compiled by Verilator, so the band search, pump table, lock detector, watchdog, hop control and MASH act in the model exactly as written. The same program serves the model rows, the logic bench and the lock bench's model comparison.

## Events

Time advances from event to event. The events are the rising and falling edges of the reference (the lock detector samples on the falling one), the divider's end of count, the clk_div rising and falling edges, and the end of the PFD's reset pulse. At every reference and clk_div edge the logic is evaluated, and band, icp, cp_en, force_mid, clk_en and pll_en are read back from it. Between events every input of the analog part is constant.

| Block | Model |
|---|---|
| PFD | tri-state. UP is set by a reference rising edge and DN by a clk_div rising edge. Once both are set, both clear pfd_reset later. While cp_en is low the PFD is held in reset. |
| Pump | UP sources i_up and DN sinks i_dn of the selected code, interpolated linearly between the measured codes and extended from the nearest two beyond them. The pump's unit current is charged from the ring rail, so where the file gives rail lines the currents are scaled by the rail of the band at vctrl over pump_rail. Where the file gives a pump_charge line (the model bench's sweep), each PFD cycle delivers the swept charge at its lag (cycle_charge): the leading side gives its DC current until the second edge, and from there to the reset the pump gives the rest of the swept charge spread over the reset width. The swept charge is linear between its lags, extended along its end segments, and scaled to another code and rail by the mean of the DC UP and DN currents there over that mean at the sweep. This carries the pump's nonlinearity near zero lag and the UP/DN width difference that sets the static phase offset. pump_leak flows at all times. The pump delivers nothing beyond the rails. |
| Filter | R from vctrl to the C1 node, C1 and C2 to ground, solved exactly for a constant current. With force_mid high each node also relaxes to vmid with force_tau. |
| Ring | frequency of the selected band, linear in vctrl between the measured points and held at the window ends, as the vtoi clamps. Stopped while pll_en is low. |
| Divider | ends a count when the ring phase integrated since the last end of count reaches N = 4P - S, and raises clk_div divider_delay later. clk_div stays high for four ring cycles. P and S are read at the end of count, so a ratio presented after a clk_div edge sets the period after the next one. Held in reset while pll_en is low. |

### Filter

With a constant current I into vctrl, the total charge Q = C1 (v1 - vmid) + C2 (vctrl - vmid) and the voltage across the resistor d = vctrl - v1 obey

    dQ/dt = I                      dd/dt = I / C2 - d / (R Cs),   Cs = C1 C2 / (C1 + C2)

so Q is a ramp and d an exponential towards I R C1 / (C1 + C2) with time constant R Cs. With force_mid high, Q decays to I force_tau with time constant force_tau, and d decays with 1 / (1 / (R Cs) + 1 / force_tau). The node voltages follow as

    v1 = vmid + (Q - C2 d) / (C1 + C2)        vctrl = vmid + (Q + C1 d) / (C1 + C2)

vctrl is therefore a constant, a ramp and at most two exponentials, with at most one turning point, and its integral is in closed form.

### Ring phase

On each linear piece of the tuning curve, f = f_k + K_k (vctrl - v_k), so the ring phase over an interval is f_k t + K_k times the integral of (vctrl - v_k), which is exact. An interval is split at the turning point of vctrl and at the times where vctrl crosses a point of the tuning curve or a window end. The end of count is the time at which the phase reaches the count, found by Newton steps inside a bracket.

## Sampled loop

Bandwidth and phase margin are read from the event-driven loop linearised at its operating point: the band and the pump code, the vctrl at which the band runs at N fref, the ring gain of the tuning curve's piece there, and the pump gain Icp below. A phase error e at reference edge 0 delivers the charge Icp e, and moves divider edge k by g(kT - divider_delay), with

    g(t) = K (t + a - a exp(-t / tau_p)),   K = Icp Kv / (N fref (C1 + C2)),   tau_z = R C1,   tau_p = R Cs,   a = tau_z - tau_p

The open-loop gain is L(z) = sum over k >= 1 of g(kT - divider_delay) z^-k, in closed form, on the unit circle. The unity-gain frequency is where |L| = 1, and the phase margin is 180 deg plus the phase of L there. The unit tests hold this against the continuous loop with a fast reference, against the model's own filter and ring summed term by term, and against the event-driven loop's response to a 5 ps reference step (within 0.2% of the step).

### Pump gain

The sampled loop and the jitter loop take the same pump gain (pump_gain), the one that the event-driven loop applies in lock. With dither the MASH 1-1 moves the divider edge by the first difference of its second accumulator's error, so the lag spreads over a triangle of one VCO period either side of the static offset. The loop's response to its own charge kicks widens that spread, so the triangle is scaled by the rms lag over the rms modulator error, which the sampled loop's sensitivity 1 / (1 + L) sets from the error's first-difference spectrum (about 1.04 at 985 MHz). The static offset is the lag at which cycle_charge, averaged over the spread, balances pump_leak. The gain is the slope of that average at the offset. For a triangle of half-width W this is the mean charge over the W above the offset less the mean over the W below it, divided by W.

A slow phase error moves every lag together, so the loop's dynamics see this mean slope. The least-squares slope over the same spread weighs the outer lags more. On the slow corner's sweep of the model bench at commit 49c50d3, the event-driven loop's gain, read from its response to a 5 ps reference phase swing between 0.8 and 1.33 MHz, was 23.41 uA. The mean slope gives 23.57 uA, the least-squares slope over the unwidened triangle 24.21 uA, and the DC currents scaled by the rail 19.59 uA. A unit test holds the unity-gain frequencies of the sampled and the jitter loop within 1% of the event-driven loop's, on a sweep of that shape. Without a pump_charge line the charge is that of the DC currents, and the gain is close to the mean of i_up and i_dn scaled by the rail.

## Pump table

rtl/pump_table.svh is generated by `make pump-table` from the parameter files of the typical, slow and fast corners (tests/cases/model_typ.params, model_slow.params and model_fast.params). For every band, every INT from 13 to 25 and every value of FRAC[15:14], it holds the code at which the geometric mean of the three corners' unity-gain frequencies, each from that corner's sampled loop at the centre of that quarter of N (clipped to 13.75 to 25), lies nearest 0.9 MHz. Where a corner's search keeps that band for that N, its loop is taken at the vctrl where the band runs there. Otherwise that corner's loop is taken at vmid, because the entry then serves only corners whose search keeps the band for targets near its vmid frequency. The geometric mean centres the corners' spread of loop gain on the design, so a corner whose pump or ring gain is low is not left at the bottom of the bandwidth window by a table designed at typical alone.

The table's first line names the generator, the three parameter files and the commit, and the design loop-gain product. That product is the geometric mean over the three corners of pump current x filter R x ring gain at 985 MHz, each in the band its search keeps there and with the table's code for it. The row loop_gain_product compares each corner's product with it. The table is designed once and every corner uses it unchanged.

## Analyses

`model::evaluate` runs every model row from one parameter file. Each search is a cold start through the logic, with the register writes a chip would make (INT, FRAC, then CTRL with enable set and dither off).

| Figure | Definition |
|---|---|
| search_misses | searches, from C1 and vctrl at 0 V and again at vdd, over 550 to 1000 MHz in 5 MHz steps and the extra targets 5 MHz below each band's vmid frequency and at each band's reach edges inside that range, that end in cal_fail, do not finish, or keep a band that cannot reach the target inside the window |
| search_targets | the number of those searches |
| bw_min_mhz, bw_max_mhz, pm_min_deg | least and greatest unity-gain frequency and least phase margin of the sampled loop over every N from 13.75 to 25 in steps of 1/8, each with the band the search kept and the pump code the logic drives |
| hop_settle_us | longest settling within 100 ppm (32-cycle mean of the C1 frequency) over six hops in every band, both ways between its lowest, middle and highest codes: the targets whose vctrl lies at least 30 mV inside the window and inside the band's reach at the two calibration levels, on a grid of 1/16 in ratio (2.5 MHz), since a FRAC within a few thousandths of an integer makes a pattern long enough to move the 32-cycle mean by up to 150 ppm in lock; the loop is started at a code that the search keeps in that band and locked at the hop's first code, and a hop that the logic does not take in band counts as unsettled |
| hop_peak_pct | highest excess of the frequency that C1 sets over the target, over the upward in-band hops |
| crossband_hop_us | longest settling over hops that re-search: between the middle codes of every pair of bands, and the hops of the band scan that the logic re-searched |
| hop_span_min_pct | narrowest span of the codes each band takes in band, as a share of its lowest code, printed with the band reaches in the log |
| loop_gain_error_pct | magnitude of the loop-gain product at 985 MHz (band and code from the logic at the corner) against the design product in the pump table's first line, in percent |
| cycles_per_second | reference cycles simulated per CPU second, in a locked run at 985 MHz with dither |

A hop is settled from its CTRL write until the frequency that the C1 voltage sets, averaged over 32 reference cycles, stays within 100 ppm of the target for at least the last 2 us of a 25 us run. The average takes out the modulator's pattern, which moves C1 by tens of ppm each cycle, and lags the settling by about 0.4 us. A hop that the logic refuses, that does not settle, or whose start never reaches lock with busy low counts as 25 us. The whole evaluation takes a few CPU seconds.

## Library

| Entry | Use |
|---|---|
| read_parameters | parses a parameter file; a missing key, an unknown key, a repeated key or a line that does not parse is an error, and keys starting with noise_ are kept in order for the noise estimate |
| Loop | the event loop around any digital side, with hooks to stop the reference, drop divider edges or drop them above a frequency, preset C1, vctrl and the divider's count, shift the reference, run cycles or until a condition, and observe every reference edge |
| Simulator | Loop around the Verilated logic, with register writes taken on ref_clk edges, register reads, cold start and hop |
| frac_step | FRAC step from a given band, pump code, C1, vctrl and phase error around the Verilated MASH alone, dither off, returning the phase error at every reference edge |
| phase_errors | nearest divider edge less each reference edge, with the divider edges counted in each reference cycle |
| margins, open_loop, operating_point | the sampled loop |
| pump_gain | the pump gain, static offset and lag spread in lock |
| evaluate | the analyses above |

`make model` builds the unit tests, the pump-table generator and build/bin/model_evaluate, which prints the log and every figure of one parameter file. The pump table path defaults to rtl/pump_table.svh relative to the working directory, which must be the repository root unless EvaluationOptions names another path.
