# Divider reset released against the clock

The logic releases the divider with div_en on a reference edge, so rstb can rise anywhere against clk_pre. With rstb wired straight to the prescaler's flops, scratch runs of the divider bench's reset part at typical (schematic, 1.691 GHz input, 8 ps step) released the divider 9 times, 1/64 of an input period apart, across the eighth of a period in which the first clk_pre edge taken moves to the next. One release gave a first period of 11 input cycles where 12 was set, and the others gave 12. The same sweep at the bench's 32 ps step found no error, so the faulty window is narrower than two 9 ps steps and the bench alone cannot resolve it. Earlier trials at longer steps had placed it 5 to 180 ps before a rising clk_pre edge.

Cause: the release reaches both TSPC flops and the counters asynchronously. A release that meets a rising clk_pre edge can let the two prescaler flops leave reset in different cycles, which corrupts the first count. The waveforms of the failing release were not traced further.

Fix: the prescaler now releases its flops through a static latch that is open while clk_pre is high, and asserts the reset at once through a NAND of rstb and the latch. The flops then leave reset together in the high phase and precharge y over the whole low phase that follows. The counters still take rstb directly, because pout stays low until the prescaler runs.

## Runs

The divider bench now releases the reset 8 times across one period of its fastest input and 8 more times 1/64 of a period apart across the eighth in which the first edge taken moves (row reset_release). With the latch it gave no wrong first count at any corner.

| Run | Releases | Wrong first counts |
|---|---|---|
| scratch, typ, rstb straight, 8 ps step, 1/64 apart | 9 | 1 |
| scratch, typ, rstb straight, 32 ps step, bench passes | 16 | 0 |
| scratch, typ, latch, 8 ps step, 1/64 apart | 9 | 0 |
| scratch, typ, latch, 8 ps step, 1/512 apart across the transition | 9 | 0 |
| divider bench, slow, typ and fast, latch | 16 each | 0 |

In the sweep 1/512 of a period apart, the release nearest the latch's transition reached the first output edge 2 ps later than the others, and the next release took the following clk_pre edge.
