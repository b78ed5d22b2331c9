# PFD pulse too wide with a plain delayed reset

The first PFD reset both kit flip-flops from a NAND of their outputs, with no added delay. With ref and div in phase the UP pulse was 440 ps at typical, 626 ps at slow and 320 ps at fast, all above the 300 ps limit. The sg13g2_dfrbp_1 takes 190 to 370 ps from RESET_B to its outputs, because the reset reaches the outputs through four internal stages while the clock is still high. The pulses are now cut at the PFD outputs by killx, the delayed NAND of qu and qd, and the flip-flops are reset behind them. The pulse width then depends only on the NAND, the rppd and cap_cmim delay and one inverter.
