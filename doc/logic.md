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

The clk_div side counts its own edges and passes the count as an 8-bit gray code. It is sampled on the falling edge of ref_clk, because in lock the divider edges land on the rising edge. The watchdog's reference toggle moves on the falling edge of ref_clk for the same reason. The dither bit and the watchdog's arm are static levels and pass through two-flop synchronisers.

## Start-up

Writing CTRL with enable set starts the loop, provided INT + FRAC/65536 lies from 13.75 to 25. busy is high from the start until lock.

| Step | pll_en | force_mid | cp_en | clk_en | Length |
|---|---|---|---|---|---|
| idle | 0 | 0 | 0 | 0 | until enable |
| bias | 1 | 0 | 0 | 0 | 80 cycles (2 us) |
| force | 1 | 1 | 0 | 0 | 48 cycles (1.2 us), the ratio sent to the modulator first |
| search | 1 | 1 | 0 | 0 | three 32-cycle and two 64-cycle counts, 4 cycles before each |
| acquire | 1 | 0 | 1 | 0 | until the lock detector reports lock |
| locked | 1 | 0 | 1 | 1 | |

## Band search

Each count compares the clk_div edges over a window of reference cycles with the window's length, with the modulator running at the target ratio. A count at or above the window means that the band at vmid runs at or above the target. The binary steps try band 4, then band 2 or 6, then the odd band above the one kept so far, and end in the slowest band that still runs at or above the target (band 0 if none does). The chosen band is then counted over 64 cycles, and so is its neighbour on the far side of the target (the slower one if the chosen band runs fast, else the faster one). The band whose count lies nearer 64 is kept. On a tie the faster band is kept, because vctrl for a given frequency rises as the die cools. The kept count and the searched ratio give the band's frequency at vmid, stored for hop prediction.

A search fails when the kept count lies outside 54 to 79, that is when the target lies more than 20% from the kept band's frequency at vmid. After a hop the previous INT, FRAC and band are then restored, the loop relocks at the old frequency with the output gated, and cal_fail is set. A failed search at start-up has no fallback, so the loop returns to idle, CTRL.enable is cleared and cal_fail is set.

With CTRL.band_override set the search is skipped, and the written band is used after the force wait.

## Lock detection

The lock detector takes the difference of the clk_div and ref_clk edge counts at each restart. A move of that difference by two or more is a slip. Lock is reported when no slip has been seen for 128 reference cycles. The detector restarts at each release and at each accepted hop.

The watchdog counts clk_div edges that see no reference edge, and trips on the fifth. Its trip reaches locked and lol directly, because no ref_clk edge may come while the reference is stopped. The ref_clk side then records lol, disarms the watchdog until its trip has cleared, and rearms it.

| Event | In lock | During an in-band hop (busy) | While acquiring |
|---|---|---|---|
| slip | locked cleared, lol set | locked cleared, pump code tripled | detector restarts |
| watchdog trip | locked cleared, lol set | locked cleared, lol set | locked cleared, lol set |
| 480 cycles (12 us) without lock | | lol set | lol set |

With CTRL.auto_relock set, each event that sets lol starts a new search from vmid with the output gated. Without it the loop keeps running, clk_en keeps its level, and the detector restarts. lol, cal_fail and bad_code stay set until the next accepted start or hop.

## Hops

A hop is a write of INT and FRAC followed by CTRL with hop set. It is refused while busy, or when the new ratio lies outside 13.75 to 25. An accepted hop keeps the running INT, FRAC and band as the fallback, clears locked, restarts the lock detector and raises busy. busy falls once lock is reported and at least 240 reference cycles (6 us) have passed since the hop, or since the release after a search, so that the tile never lowers its voltage under a clock that has not yet moved.

A hop is taken in-band when the new ratio lies within 9% of the searched band's ratio at vmid. The ratio then moves at clk_div edges with the output running. An upward hop ramps the ratio over 40 divider edges (1 us), to avoid overshooting the target. While slips are seen during an in-band hop the pump code is tripled, held at 127, and it returns to the table code after 64 cycles without a slip or when busy falls. Any other hop gates the output and searches again.

## Status and refused writes

| Bit | Set | Cleared |
|---|---|---|
| locked | lock detector, 128 cycles without a slip | accepted hop, slip, watchdog trip, search |
| busy | accepted start or hop, search after lol | lock reported, and 240 cycles after a hop or a release |
| cal_fail | failed search | accepted start or hop |
| lol | slip in lock, watchdog trip, 12 us without lock | accepted start or hop |
| bad_code | refused write | accepted start or hop |

A write of INT outside 13 to 25, a start or hop whose ratio lies outside 13.75 to 25, and a hop while busy are refused. A refused write sets bad_code and changes no other register.

## Chosen numbers

| Quantity | Value | Reason |
|---|---|---|
| bias wait | 80 cycles | 2 us for the bias to start |
| force wait | 48 cycles | the force network settles C1 from a rail to 5 mV of vmid in 4.8 time constants, 0.87 us at the slow corner's 0.18 us (filter bench) |
| band wait | 4 cycles | the divider period in flight ends within one reference cycle, and the gray sample lags by one and a half |
| in-band reach | 9% of the band's vmid frequency | the ring bench gives at least 14% either side at slow over the 0.22 V half window, less one count in 64 (1.6%) and the 3.5% that vctrl moves over temperature |
| search failure | 20% | the widest reach of any band at any corner, so that only a target no band reaches fails |
| lock window | 128 cycles | 3.2 us without a slip |
| minimum busy | 240 cycles | 6 us, the in-band hop limit |
| time-out | 480 cycles | 12 us, the cross-band hop limit |
| boost hold | 64 cycles | 1.6 us without a slip |
| watchdog | 5 divider edges | more than four divider edges without a reference edge |
