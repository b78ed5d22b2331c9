# Lock bench run time

The first ring-chain runs of the lock bench (bias, vtoi, ring and buffer with the prescaler and retime as loads, 300 ns of transient) took 36 s each at the typical corner, about four times the estimate. The estimate of 5 us for each PSP device at each time point holds for one Newton iteration only. The log of one run showed 15498 time points and 57849 iterations, so a time point costs about 3.8 iterations at 20 ps maximum step.

The chain runs were cut to 100 ns, with the frequency read from 40 ns on. The frequency had settled to within 0.02% after 25 ns in the 300 ns run, so the shorter run loses no accuracy that the band search needs.

The closed-loop deck has the same problem. A 500 ns run of it, with every block on transistors except a stand-in current source for the bias, took 463 s of transient time (32508 accepted and 7450 rejected time points, 4.5 iterations each). The 6 us run would therefore take about 90 minutes a corner, against the 30 minutes that the specification allows before the two shorter runs take its place. This is not fixed in the lock bench.

Measured in the first whole run of the closed loop, the transient took 77 CPU minutes at typical and 70 at slow, with the XSPICE truncation tolerance held at 7 (`.options xtrtol=7`; ngspice otherwise cuts it to 1 for A devices and takes about a fifth more time points). The two-run form is listed in signoff/pending.

The lock bench now shows lock by two runs at each corner, a settling run with a behavioural oscillator and divider and ten reference cycles of the whole deck, and keeps the whole run as `make lock-full`. At typ the first complete bench took 14.6 CPU minutes: 2.8 for the ring chain runs of the band search, 1.0 for the probe of the whole deck's first divider edges, 7.5 for the 10 us settling run (89000 time points) and 3.4 for the ten-cycle run. The chain runs were then cut from 100 to 70 ns. Resolving every divider edge needed breakpoints every 50 ps near each reference edge (the note on the settling run's edge resolution), which raised the settling run to 9.2 CPU minutes, and the model bench's block measurements, which the model agreement needs, add 6.3 to 6.9, so the bench takes about 22 CPU minutes a corner against the 15 aimed at.
