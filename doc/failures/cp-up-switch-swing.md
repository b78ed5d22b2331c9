# Pump UP switch never completed its swing

With reference and divider in phase, the PFD's up and dn pulses were about 209 ps wide at typical (the design review, R48), yet the UP switch gate pout fell only to 0.28 V and the dummy gate pdum never rose, so UP delivered almost no charge while DN delivered its full pulse. At slow pout reached only 1.006 V. The charge per reference cycle then jumped within a few tens of picoseconds of zero lag, which gave the loop a static phase offset of 150 to 294 ps and a pump gain well above the DC current at slow. The pump bench could not see it, because it read the reset pulse at the PFD output with a source in place of the bias.

## Cause

The UP path (an inverter, a NOR with two PMOS in series, a cross-coupled make-before-break latch and a 4 um pull-down into the 16 um switch) took longer than the reset pulse, while the DN path took fewer and faster stages. The switches themselves are sized for 95 uA at the window top and must stay so for code 127 (0.35 V of headroom at slow), so their gates are large for the drive they had.

## Fix

Every switch gate is now reached through the same three stages: a NAND with cp_en, then an inverter or an always-on transmission gate matched to it, then a final inverter sized for that switch's gate. The latch is gone, and the out and dummy gates of one command cross near mid-swing, so the source node always has a path. The switch widths are kept. The larger NAND inputs turned the PFD's nor2_1 outputs into a runt UP pulse at slow (0.77 V high, with the bench's 5 fF of wire on up), so the outputs are now nor2_2 and the reset delay resistor is shortened from 22 to 17 um to keep the pulse under 300 ps at slow.

## Figures

Pump bench at slow with the bias started from pll_en, code 22 and vctrl at 0.437 V (schematic). The first column is the previous pump and PFD in the same deck (a scratch run), the second the sign-off sim run at commit e6cb7a6.

| Figure | before | after |
|---|---|---|
| net charge per cycle at zero lag (fC) | -0.58 | 0.38 |
| slope of the swept charge from -0.5 to 0.5 ns against the DC current (%) | +53.8 | +4.3 |
| least swing of the four switch gates (% of vdd) | 1.2 | 102.6 |
| least time a gate stays within 10% of its far rail (ps) | none | 225 |
| UP pulse at the PFD output (ps) | 265 | 282 |
