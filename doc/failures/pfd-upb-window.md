# Complement outputs taken from the flip-flops missed the pump

To move upb earlier, it was taken from a NAND of qu and the delayed kill node instead of from an inverter on up. In the pump bench the up pulse then never reached the pump's switches, and upb fell only to 0.75 V at fast. Q lags Q_N by one inverter inside the flip-flop, and the undelayed kill node falls one inverter before killx, so the window of the NAND was two stages shorter than that of up. upb and dnb are again inverters on up and dn.
