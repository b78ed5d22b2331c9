# Lock rule on the open-loop quantization phase

The lock decision failed ideal behavioural loops at every pump code from 22 to 38. Their residual phase error moved by 20 to 48 ps between consecutive 8-cycle means, against a limit of 20 ps. The worst steps before the FRAC step and at the end were 42.3 and 18.6 ps at code 22, 24.0 and 34.6 ps at code 30, 21.3 and 47.6 ps at code 38, and 22.1 and 33.1 ps at code 34 with a 2 ps time step. The residual was the measured error less the modulator's open-loop quantization phase. A closed loop tracks the part of that phase below its bandwidth, so its error never holds the open-loop phase and the difference drifts by tens of picoseconds over 40 cycles.

The residual is now the measured error less the phase error of the designed loop (pump current, R, C1, C2 and the ring's measured Kv) driven by the run's own ratio sequence from lock with zero error. For the window before the step the model starts at the first divider period with a known ratio, and for the window at the end it starts again at the step. The open-loop figure is still printed as open_loop_step_ps. With the new residual the worst steps before the step and at the end are 35.9 and 13.8 ps at code 22, 14.8 and 10.0 ps at code 30, 9.6 and 10.9 ps at code 38, and 11.6 and 5.2 ps at code 34. Code 22 still fails before the step, where its residual is a smooth decay and its settling time of 2.38 us falls inside the window.

The residual and its loop model were later taken out of the lock decision, because the model was built from typical R, C1, C2 and pump current and at the slow corner the row judged the model rather than the loop. With dither off the modulator repeats every 16 cycles at FRAC 0.625 and every 8 at 0.75, so any mean over 16 consecutive cycles is constant in lock. The decision now needs no slip, every error within 2.5 VCO periods, and four consecutive 16-cycle means spanning less than 20 ps, over the 64 cycles before the step and the last 64 of the run. In the first settling runs the spans were 4.0 and 1.5 ps at typ and 6.3 and 4.9 ps at slow.
