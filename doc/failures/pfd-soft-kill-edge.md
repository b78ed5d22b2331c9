# PFD pulse width gain from a slow kill edge

With the delay node (15 kohm of rppd into a small cap_cmim) fed straight into the output NOR gates, the in-phase width spread only from 180 to 227 ps over the corners. With a slightly larger capacitor the scratch deck gave 28 ps of width difference for 10 ps of input skew and 372 ps for 300 ps. The slow RC edge let the output gates and the flip-flop reset both end the pulse, in a proportion that moved with the phase error. An inverter (xsharp) now squares the delayed edge before it reaches the output gates and the reset. With the sharpened edge, 10 ps of skew gave 10.8 ps of width difference in the scratch deck, and the final PFD gives 172 to 265 ps over the corners in the pump bench.
