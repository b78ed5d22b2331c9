# Temperature coefficient of a resistor across the core diode

The first attempt at a flat ivtoi placed the Vgs/R resistor across the core's diode (gn to vss), inside the beta multiplier. At typical ivtoi rose by 67% from 25 to 125 C instead of flattening. As the temperature rises gn falls, so the resistor takes a smaller share of the diode branch, the diode device carries more of it, and the multiplier's gate-source difference and current grow further. The Vgs/R current now comes from a separate two-transistor cell (xmnc1, xmnc2, xr2) fed from the core and summed with the core's current only at the output mirror. That sum holds ivtoi within about 0.5% from -40 to 125 C at typical.
