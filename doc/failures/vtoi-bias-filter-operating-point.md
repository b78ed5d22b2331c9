# Bias-line filter left unsettled by a transient operating point

With the vtoi's bias-line filter at 170 kohm and 30 pF, a scratch AC deck at slow (schematic) read ictl at 93 uA at the window top where 151 uA was expected, and ibf sat 81 mV below ibias. The deck's operating point had failed in gmin and source stepping and fallen back to ngspice's transient operating point, whose ramp ends long before a 5 us time constant settles. With xcf removed, or with the former 10 kohm, the same deck found ibf equal to ibias.

The benches that start from an operating point (ring, vtoi, supply and the bias bench's tone run) converge without the fallback at slow, and their logs are checked for "Transient op". A deck that needs the fallback must not be used for figures that depend on ivtoi. The scratch deck was run with the resistor at 10 kohm, which has no effect on a DC point or a 20 MHz response.
