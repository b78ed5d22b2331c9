# Swapping behavioural blocks for transistors

The loop was first closed in benches/dev/loop.sh with every analog block behavioural (benches/dev/behavioural/) and the divider and the MASH together in one Icarus instance, because ngspice hosts a single Icarus instance a run ("This VVP simulation has already run and can not be reused" with two). Blocks were then swapped for their transistors one at a time at the typical corner, each run judged by `lock_bench --measure-only` with the closed-loop residual. Every run here has the behavioural divider, whose edges land on the 20 ps time grid.

| Run | On transistors | Locked | Settle | Worst error before the step / at the end | Worst 8-cycle step before / at the end |
|---|---|---|---|---|---|
| b0 | none | 1 | 2.10 us | 703 / 793 ps | 11.6 / 5.2 ps (2 ps time step) |
| b1 | filter | 1 | 2.15 us | 705 / 786 ps | 11.7 / 6.6 ps |
| b2 | filter, pfd | 1 | 2.13 us | 702 / 792 ps | 13.1 / 6.6 ps |
| b3 | filter, pfd, cp | 1 | 2.13 us | 927 / 1010 ps | 10.6 / 5.5 ps |
| b4 | filter, pfd, cp, vtoi, ring | 0 | none before the step | 824 / 1005 ps | 89.7 / 6.5 ps |

The first b1 run never reached 985 MHz. It was started with `uic`, which ignores the operating point, and the kit's cap_cmim holds its charge on a node inside the model behind 55 mohm, so the .ic on vctrl and on the C1 node was lost and vctrl started at 0 V. The runs now start from the operating point with the .ic held, as the lock bench does.

The pump on transistors (b3) moved the worst phase error by about 220 ps. Its UP pulse reaches the output switch about one gate later than DN and shorter, so the loop settles with a static offset that balances the charges. The offset stays well inside 2.5 VCO periods, and the spur bench will have to carry it.

In b4 the preset vctrl (0.72 V, found by the lock bench for the ring chain on transistors with the real bias) was 64 mV above the level that the same ring needs with the behavioural bias's 10 uA. The loop pulled in from a 5.8 ns phase error, had not settled when FRAC stepped at 3 us, and held lock cleanly in the last 40 cycles. The miss before the step is the preset's, so the lock bench finds vctrl with the blocks that it runs.

The buffer, bias and divider were then run together on transistors in the lock bench itself, because each of those swaps costs between 20 and 50 minutes of ngspice time.
