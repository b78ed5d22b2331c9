# Calibration ratio carried to 11 by the modulator's residue

The reach calibration counts every band at ratio 12, the divider's lowest. The modulator's output reaches INT - 1 to INT + 2 whenever its accumulators hold a residue, and the calibration code 12.0 was loaded into a modulator that had run through the bias wait at the written code. With dither set, or after a stop from a fractional code, its second stage then carried and gave ratio 11, which the divider is not shown to divide by. The model's loop stops with an error at a ratio outside 12 to 31, and did so in test_model's evaluation (its dithered speed run) once the bias wait grew from 200 to 420 cycles: at 200 cycles the residue at the load happened not to carry within the force wait.

Fix: the calibration code is sent with load_clear, and the divider side clears the modulator for the one clk_div cycle after it takes that code, so the first ratio is INT and the pattern starts from zero; the modulator's dither is held off during the bias wait and the calibration, so that no count carries the second stage. The test dithered_restart in tests/test_model.cpp (a dithered cold start, a stop, and a dithered start at 17.2) threw at 11.8 us before the fix and locks after it; the unit tests were run on both.
