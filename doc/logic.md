# Logic

The logic starts the loop, searches the band, sets the pump code, watches lock and carries out frequency hops. It is synthesisable SystemVerilog in rtl/, with poptile_logic as its top, and its ports and register map are given in the interfaces document (section Logic). It runs in two clock domains. The register block, sequencer, band search, pump table, lock detector and hop control run on ref_clk. The MASH, the ratio register, the hop ramp, the clk_div edge count and the reference watchdog run on clk_div, so that a new ratio is presented right after the divider reloads.

| File | Module | Contents |
|---|---|---|
| rtl/poptile_logic.sv | poptile_logic | register block, sequencer, band search, hop control, status |
| rtl/div_domain.sv | div_domain | ratio handshake, hop ramp, MASH, edge count, watchdog |
| rtl/lock_detect.sv | lock_detect | gray sample of the edge count, slip detection |
| rtl/mash.sv | mash | MASH 1-1 |
| rtl/pump_table.sv | pump_table | pump code by band, INT and FRAC[15:14], body generated |
| rtl/sync_bit.sv, rtl/reset_sync.sv | | two-flop synchroniser, reset released on each clock |

## Clock-domain crossings

INT and FRAC reach the modulator through a request and acknowledge handshake. The ref_clk side holds the 21-bit code and a ramp flag, and toggles the request. The clk_div side takes the code two divider edges later and returns the request as its acknowledge. The ref_clk side changes neither while the handshake runs.

The clk_div side counts its own edges and passes the count as a 10-bit gray code. It is sampled on the falling edge of ref_clk, because in lock the divider edges land on the rising edge. The watchdog's reference toggle moves on the falling edge of ref_clk for the same reason. The dither bit, the watchdog's arm and the two outputs of the vctrl window comparator are static levels and pass through two-flop synchronisers.

div_en holds the prescaler and the counters in reset while it is low. The logic lowers it for every count and raises it on a reference edge, so that each count starts with the divider and the modulator restarted on that edge. While it is low, clk_div is stopped and the modulator is cleared asynchronously. The clear falls with div_en, with no clk_div edge near it, so it needs no synchroniser. Until the first divider edge after the release the counters load INT, the ratio that a cleared modulator gives first. The calibration's code 12.0 is sent with load_clear, and the clk_div side then clears the modulator for one cycle after it takes the code, because a residue left by an earlier fractional or dithered code would let the modulator's INT - 1 reach ratio 11. The dither bit is passed on only outside the bias wait and the calibration (doc/failures/logic-calibration-ratio.md).

## Start-up

Writing CTRL with enable set starts the loop, provided INT + FRAC/65536 lies from 13.75 to 25. busy is high from the start until lock.

| Step | pll_en | div_en | force | cp_en | clk_en | Length |
|---|---|---|---|---|---|---|
| idle | 0 | 0 | off | 0 | 0 | until enable |
| bias | 1 | 1 | off | 0 | 0 | 420 cycles (10.5 us) |
| reach calibration | 1 | counts | low and high levels | 0 | 0 | 16 counts of 128 cycles, about 2430 cycles (61 us) |
| force | 1 | 0 | vmid | 0 | 0 | 48 cycles (1.2 us), the ratio sent to the modulator first |
| search | 1 | counts | vmid | 0 | 0 | three 32-cycle and two 64-cycle counts, 4 cycles around each |
| preset | 1 | 1 | low or high level | 0 | 0 | 32 cycles (0.8 us), only for a target in the outer quarters of the band's reach |
| acquire | 1 | 1 | off | 1 | 0 | until the lock detector reports lock |
| locked | 1 | 1 | off | 1 | 1 | |

Each count holds the divider, waits for the band or level to settle, releases the divider on a reference edge, holds it again after the window and reads the count two cycles later, when the gray sample has caught up. A count of clk_div edges over W reference cycles then reads floor(W f / f_ratio) to within the first prescaler cycle, about 0.1%.

## Reach calibration

With the loop open, C1 is forced to each of two calibration levels and every band is counted there at ratio 12 (dither off) over 128 reference cycles. force_low adds a second bottom leg to the force network and gives vdd m/(2 - m), force_high a second top leg and 2 vdd m/(1 + m), where vmid = m vdd. Both lie about vdd/6 from vmid. The filter bench reads 0.377 and 0.759 V at the slow corner, whose window is 0.35 to 0.79 V, 0.401 and 0.803 V at typical and 0.429 and 0.850 V at fast (window 0.35 to 0.91 V). At slow the low level lies 27 mV inside the window, because vmid there is 0.498 vdd, so a band's stored reach may hold a code whose vctrl lies up to 3 mV nearer the window bottom than the 30 mV temperature-hold margin. The count's inward rounding takes back up to 8 mV there, but need not. The model's hop coverage takes a band's codes at least 30 mV inside the window. The bands are taken in turn, each at the level where the one before ended (band 0 low then high, band 1 high then low, and so on), so the level moves eight times, with a 32-cycle wait, and the band alone eight times.

A count c stands for c x 3.75 MHz (12 fref / 128). The 16 counts are stored. A band holds a target when the target lies from (c_low + 1) x 3.75 MHz to c_high x 3.75 MHz, so that rounding never widens the band. Registers 6 and 7 read the stored counts back.

## Band search

Each count compares the clk_div edges over a window of reference cycles with the window's length, with the modulator running at the target ratio and C1 at vmid. A count at or above the window means that the band at vmid runs at or above the target. The binary steps try band 4, then band 2 or 6, then the odd band above the one kept so far, and end in the slowest band that still runs at or above the target (band 0 if none does). The chosen band is then counted over 64 cycles, and so is its neighbour on the far side of the target (the slower one if the chosen band runs fast, else the faster one). The band whose count lies nearer 64 is kept. On a tie the faster band is kept, because vctrl for a given frequency rises as the die cools.

The kept band is used if its stored reach holds the target. Otherwise the nearest band whose stored reach holds it is used. If no band holds it, the search fails: after a hop the previous INT, FRAC, band and pump code are restored, the loop relocks at the old frequency with the output gated, and cal_fail is set. A failed search at start-up has no fallback, so the loop returns to idle, CTRL.enable is cleared and cal_fail is set.

The loop is released from the calibration level nearest the target: the low level when the target lies in the lowest quarter of the band's stored reach, the high level in the highest quarter, and vmid otherwise. It then starts within about a sixth of the band, and a band whose vmid frequency lies above a divider that drops edges still pulls in from below.

With CTRL.band_override set the search is skipped, and the written band is used after the force wait. The reach calibration still runs.

## Lock detection

The lock detector takes the difference of the clk_div and ref_clk edge counts at each restart. A move of that difference by two or more is a slip. Lock is reported when no slip has been seen for 128 reference cycles and vctrl has stayed inside the window, and the difference is taken again at that moment, because the one taken at the restart may date from the loop's settling and leave less than a count of margin. The detector restarts at each release, at each accepted hop and at every cycle in which the window comparator reports vctrl outside the window.

A loop held at a window edge a fraction of a percent off its target moves the count difference by two only every few hundred cycles, and a phase window on UP or DN cannot see it between its wraps. The window comparator (circuits/window.sp) flags vctrl above 17/24 or below 7/24 of vdd (vdd - 0.35 V and 0.35 V at 1.2 V), where the vtoi clamp acts, so such a loop never reads locked. Eight consecutive cycles outside the window while locked count as a lost lock.

The watchdog counts clk_div edges that see no reference edge, and trips on the fifth. Its trip reaches locked and lol directly, because no ref_clk edge may come while the reference is stopped. The ref_clk side then records lol, disarms the watchdog until its trip has cleared, and rearms it.

| Event | In lock | During an in-band hop (busy) | While acquiring |
|---|---|---|---|
| slip | locked cleared, lol set | pump code tripled | detector restarts |
| vctrl outside the window | detector restarts; after 8 cycles locked cleared, lol set | detector restarts | detector restarts |
| watchdog trip | locked cleared, lol set | locked cleared, lol set | locked cleared, lol set |
| 480 cycles (12 us) of busy without lock | | lol set, fallback | lol set, fallback |

With CTRL.auto_relock set, each lost lock starts a new search from vmid with the output gated. Two such searches are allowed without a lock in between; the third lost lock takes the fallback path. Without auto_relock the loop keeps running after a lost lock, clk_en keeps its level, and the detector restarts.

A busy time-out takes the fallback path whether or not auto_relock is set: the previous INT, FRAC, band and pump code are restored, cal_fail and lol are set, and the loop relocks with the output gated. The fallback is then spent. A start that has no fallback searches again on a time-out, twice at most, and then returns to idle with cal_fail set and CTRL.enable cleared. lol, cal_fail and bad_code stay set until the next accepted start or hop.

## Hops

A hop is a write of INT and FRAC followed by CTRL with hop set. It is refused while busy, or when the new ratio lies outside 13.75 to 25. An accepted hop keeps the running INT, FRAC, band and pump code as the fallback, clears locked, restarts the lock detector and raises busy. busy falls once lock is reported and at least 240 reference cycles (6 us) have passed since the hop, or since the release after a search, so that the tile never lowers its voltage under a clock that has not yet moved.

A hop is taken in band when the running band's stored reach holds the new target. The ratio then moves at clk_div edges with the output running. An upward hop ramps the ratio over 40 divider edges (1 us), to avoid overshooting the target. The pump code is tripled, held at 127, from the hop for at least 40 cycles (1 us), so that C1 follows a hop across a whole band, and while slips are seen; it returns to the table code after 64 cycles without a slip or when busy falls. A hop whose target no band's stored reach holds leaves the loop running where it is: INT and FRAC are restored, cal_fail is set and busy does not rise. Any other hop gates the output and searches again.

## Status and refused writes

| Bit | Set | Cleared |
|---|---|---|
| locked | lock detector, 128 cycles without a slip with vctrl inside the window | accepted hop, slip, vctrl outside the window for 8 cycles, watchdog trip, search |
| busy | accepted start or hop, search after a lost lock, fallback | lock reported, and 240 cycles after a hop or a release |
| cal_fail | failed search, hop to a target that no band holds, fallback, start given up | accepted start or hop |
| lol | lost lock, watchdog trip, busy time-out | accepted start or hop |
| bad_code | refused write | accepted start or hop |

A write of INT outside 13 to 25, a start or hop whose ratio lies outside 13.75 to 25, and a hop while busy are refused. While enabled, so is every write that would change the running band or pump code: BAND with band_override set, ICP with icp_override set, and CTRL with either override bit changed. A band change goes through a hop instead. A refused write sets bad_code and changes no other register.

| Address | Register | Contents |
|---|---|---|
| 6 | REACH_SELECT | bits 3:1 band, bit 0 end (0 low, 1 high), read back as written |
| 7 | REACH | the stored count of the selected band and end, read only |

## Chosen numbers

| Quantity | Value | Reason |
|---|---|---|
| bias wait | 420 cycles | 10.5 us, a quarter more than the 8.4 us in which ivtoi and icpref settle within 0.1% at the slow corner (bias bench) |
| force wait | 48 cycles | the force network settles C1 from a rail to 5 mV of vmid in 4.8 time constants, 0.87 us at the slow corner's 0.18 us (filter bench) |
| level wait | 32 cycles | a third of the supply at a source two thirds as stiff, 0.8 us |
| reach count | 128 cycles at ratio 12 | 3.75 MHz a count, under 0.7% at 550 MHz and 10 mV of vctrl at the slow corner |
| read wait | 2 cycles | the gray sample lags the hold by one and a half |
| lock window | 128 cycles | 3.2 us without a slip |
| pinned | 8 cycles | vctrl outside the window for 0.2 us in lock |
| minimum busy | 240 cycles | 6 us, the in-band hop limit |
| time-out | 480 cycles | 12 us, the cross-band hop limit |
| hop boost | 40 cycles | 1 us, enough for C1 to follow a whole-band ramp at slow (5.8 us settling without, 5.1 us with, model) |
| boost hold | 64 cycles | 1.6 us without a slip |
| relock searches | 2 | then the fallback |
| watchdog | 5 divider edges | more than four divider edges without a reference edge |

## Verification

The reset test (tests/logic_reset_tb.sv) holds rst_n low and drives every input, both clocks and the window comparator's outputs included, with random levels, x and z. It then releases rst_n with reg_we low and the address and data still random, and checks each of the 43 output bits at 2800 points. It counts the output bits that are ever unknown. `make rtl-test` runs it in Icarus, and `make logic-lint` lints the logic in Verilator and synthesises it in Yosys with a check for latches.

The logic bench (benches/logic) runs the reset test and then 28 cases around the loop model, with the Verilated logic in the loop. It reads the model parameter files of the typical and slow corners from tests/cases, and prints failures (checks missed), cases and reset_unknown_outputs. A case runs to its end after a missed check and reports every miss, and a case that misses stays in and is listed at the end of its printout. The expected pump code is read from the generated table (rtl/pump_table.svh) for the band and ratio in use, registers are compared with a snapshot taken before a refused write, and frequencies come from the model. A frequency "within 100 ppm" is the mean of the frequency that C1 sets over the last 32 reference cycles, since in lock the modulator moves it by up to about 100 ppm from cycle to cycle at slow (doc/failures/logic-bench-settled-frequency.md).

| Case | Checks |
|---|---|
| cold_start_985_dither, cold_start_985, cold_start_n25, cold_start_640 | lock within 120 us of the start and 10 us of the release, clk_en low until lock, no lol over 200 us, within 100 ppm, a band that reaches the target, BAND read back, pump code and ICP equal to the table's entry |
| startup_reaches_typ, startup_reaches_slow | every stored count within one of floor(128 f / (12 fref)) at its level on the model's tuning curve, C1 and vctrl within 5 mV of each level while counting |
| in_band_hop_up, in_band_hop_down | 4% from band 2's vmid frequency: locked cleared as the hop is taken, busy for at least 240 cycles and until lock, within 100 ppm as busy falls, output running and band kept, the table's pump code for the new ratio, upward peak at most 0.5% |
| longest_in_band_hop_slow_up, longest_in_band_hop_slow_down | slow file, between the lowest and highest codes of the band with the widest span: taken in band, no cal_fail, busy inside the 12 us time-out, within 100 ppm as busy falls, upward peak at most 0.5% |
| cross_band_hop | 985 to 640 MHz: clk_en low from the hop to lock, cp_en low while forced, C1 and vctrl within 5 mV of vmid while counting, the band of a cold search at 640 MHz, within 100 ppm, the table's pump code |
| hop_refused_while_busy | a hop while busy, carrying dither: bad_code set, CTRL unchanged, locked at the first hop's frequency |
| bad_code | INT 26, 12 and 0x8018, hops to N 13.5 and 25 + 1/65536, and a start at N 13: bad_code set and every other register unchanged, the loop undisturbed |
| band_writes_while_locked | searched and with band_override: BAND, override and ICP writes while locked refused or without effect, every register, the band, the pump code and the output unchanged |
| staged_write_keeps_pump | INT and FRAC written for a later hop: the running pump code and ICP stay the table's entry for the running ratio |
| cal_fail_880_narrowed, cal_fail_1ghz_slow | a ring whose band 0 tops out at 873.9 MHz (typical) or 860 MHz (slow), hops to 880 MHz and 1 GHz: cal_fail set, INT, FRAC, band and pump code as before, locked at the old frequency, output running |
| cold_start_unreachable | a start at 1 GHz on the 860 MHz ring: cal_fail, pll_en, clk_en and CTRL.enable low |
| pinned_0p2pct, pinned_0p05pct | band_override on a band that tops out 0.2% and 0.05% under the target: never locked over 320 us, C1 above the window |
| hop_time_out_falls_back | auto_relock off, the ring slowed 3% after calibration and a hop to the band's top code: output gated for the fallback, cal_fail and lol, INT and FRAC restored, locked at the old frequency |
| off_frequency_sets_lol | pump stopped and vctrl moved 0.5% off the target: lol set and locked cleared |
| reference_stopped | reference stopped for 20 us: lol and locked cleared within 1 us, relock after the restart |
| divider_drops_edges | a divider that fails 8% above the target and 60 dropped edges: lol, a search with the output gated, relock with the limit still in place |
| boost_saturates | the table's highest code on bands that reach about 3% at the calibration levels, a 2.5% in-band hop: every boosted code three times the table code, held at 127 |
| down_hop_25pct_slow | slow file, auto_relock on: a 25% downward hop taken in band and settled within the 12 us time-out |
| search_from_c1_at_vdd, search_from_c1_at_0v | C1 and vctrl within 5 mV of vmid while counting, the band of the same search from vmid |

Run on the committed parameter files in the CI run of commit 33adcec, the bench misses 6 of 200 checks in two cases. In down_hop_25pct_slow the slow file's band 1 holds the hop over the window, but its stored reach does not hold the hop's lower end, so the hop is searched again and misses its 12 us (doc/failures/logic-slow-band-span.md). hop_time_out_falls_back slows the ring 3% to put the widest band's top code out of reach, and with the wider bands of the 50 uA vtoi offset that code is still reached, so the hop locks and the fallback that the case checks does not start. The reset test finds no unknown output bit.

With the pump table indexed by the INT and FRAC registers instead of the running target (tests/faults/pump_table_registers.patch, applied to a copy), the bench misses 7 checks: staged_write_keeps_pump (the pump code moves to 18 where the table gives 26) and boost_saturates, besides the four of the 25% case (doc/results/logic-faults.md).
