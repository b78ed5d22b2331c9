# MASH reset missed at time zero

In the first d_cosim run the modulator's codes read 0 until the first clk_div edge, although rst_n was low from t = 0. The self-checking testbench showed the same fault, because its first case ran from unknown accumulators and failed its mean check. The asynchronous reset in rtl/mash.sv acts on a falling edge of rst_n, and a reset level present from time zero gives no edge. In the testbench rst_n was declared with an initial value of 0. In d_cosim the Icarus shim writes every input before the time-zero processes wait, so the change was lost. The testbench now starts with rst_n high and drives it low 1 ns later. The co-simulation wrapper pulses the modulator's reset for 1 ps at the start, so the codes hold their reset values from the first tens of picoseconds whatever the deck does with rst_n.
