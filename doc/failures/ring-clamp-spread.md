# Clamped maximum above the divider's range

With vctrl at vdd the fastest band runs at 1.32 GHz at slow, 1.63 GHz at typical and 1.90 GHz at fast, above the 1.25 GHz that the divider is tested to. The clamp limits the vtoi's current to an absolute value derived from ibias, while the window-top current follows the rppd corner and vdd - 0.35 V. At equal ictl the ring also runs about 20% faster at fast than at slow. The fastest band must still reach the specification's 1.0 GHz at slow inside the window, so a current clamp alone cannot hold the fast corner under 1.25 GHz. The divider bench therefore measures the fastest band with vctrl at vdd at its own corner, in a short run of the bias, vtoi, ring and buffer, and runs every ratio from 12 to 31 at 1.05 times that frequency (row division_reach, which replaces ring_clamp). In the divider bench runs on the schematic when the row was added, the maximum read 1.282 GHz at slow, 1.610 GHz at typical and 1.920 GHz at fast, and every ratio was right at 1.346, 1.691 and 2.016 GHz. A scratch rerun of the run at fast with a 16 ps step in place of 32 ps also counted every ratio right.
