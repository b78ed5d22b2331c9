# Clock-enable synchronizer on dynamic flops

The first enable synchronizer was two TSPC flops clocked one inverter after the falling edge of c2. A scan of 40 clk_en edges across the ring period showed no runt, but a bisection of the clk_en edge time down to 0.1 ps at typical found one edge, 25.3998 ns in the scratch run, where the first clk_out pulse after the enable came 220 ps late and only 151 ps wide instead of 439 ps. A TSPC stage has no feedback, so a sample taken as its input moved stays at a mid level until the next clock phase. The second flop then sampled a mid level and the enable reached the gate while c2 was high. The flops are now static master-slave flops with cross-coupled latches, which regenerate within the half period. The same bisection, taken down to 1 fs around the new sampling instant, gives full 439 ps pulses on both sides.
