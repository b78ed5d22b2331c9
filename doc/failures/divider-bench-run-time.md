# Divider bench run time

The first divider bench took 0.48 s of CPU for each ring cycle at typical, so the 60 cases would have needed about 12 minutes a corner. The counters were built from kit multiplexers and gates on TSPC flops, 216 devices that cost four times as much as the buffer and prescaler together. The pulse clock source also set four breakpoints a cycle, which raised the time points from 52 to 65 a cycle and added iterations after each. The XSPICE sequencer made ngspice lower trtol to 1, which added more points again. The load multiplexers and the end-of-count and swallow gates now sit in the input stage of each TSPC flop, which leaves 162 devices. The clock is a sine through the same 1 kohm source, the pfd's clock pin is the one inverter that sg13g2_dfrbp_1 puts on it, and the deck sets xtrtol=7. The whole bench then takes 7 to 9 minutes a corner on the shared machine (about 0.3 s a ring cycle), which is still above the 6 minutes aimed at. Later trims (doc/failures/divider-bench-iteration-floor.md) brought it to 5.0 to 5.4 CPU minutes a corner against a budget of 4.
