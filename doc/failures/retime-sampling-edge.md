# Retime flop on a plain ring edge

The plan retimed dout on a rising edge of clk_ret. In scratch runs of the prescaler and counters through the buffer, dout moved 0.46 to 0.62 ns after the rising clk_pre edge at typical, 0.67 to 0.89 ns at slow and 0.32 to 0.45 ns at fast. At 1.1 GHz the next rising edge then comes 20 ps after the slowest dout edge, and the falling edge comes 8 ps after the slowest edge at fast, so neither edge keeps 100 ps of margin at every corner. The spread comes from the prescaler, the pclk buffer and the counter flop in series, whose delay scales with the corner while the ring period does not. The retime flop now samples on the rising edge delayed by four inverters inside the block, 0.2 ns at fast to 0.4 ns at slow. That delay follows the corner as the dout delay does, and the least margin in the divider bench was 132 ps, on the hold side at fast, when this change was made; the divider bench of the later runs reads 138.8 ps there.
