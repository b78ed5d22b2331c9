# Supply bench lost its search state

The first supply deck stopped at its first band with "&half: no such variable". ngspice makes a new plot for every op and tran, and vectors made with let belong to the plot that was current, so every value computed before a reset vanished with it. The deck now makes all of its search vectors in the const plot before the first run, and a let on an existing name then updates that vector. A second fault showed in the jitter figure, which came out as exact multiples of 0.2 ps. meas stores its result through a printed number with seven digits, so a crossing time near 200 ns keeps only 0.1 ps. Each period is now measured directly with trig and targ, which keeps about 1 fs.
