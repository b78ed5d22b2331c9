# Clamped maximum above the divider's range

With vctrl at vdd the fastest band runs at 1.32 GHz at slow, 1.63 GHz at typical and 1.90 GHz at fast, above the 1.25 GHz that the divider is tested to. The clamp limits the vtoi's current to an absolute value derived from ibias, while the window-top current follows the rppd corner and vdd - 0.35 V. At equal ictl the ring also runs about 20% faster at fast than at slow. The fastest band must still reach the specification's 1.0 GHz at slow inside the window, so a current clamp alone cannot hold the fast corner under 1.25 GHz. This stays open: either the divider is tested up to the measured clamped maximum, or a clamp that follows the ring's own speed is needed.
