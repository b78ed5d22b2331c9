# Logic bench read the settled frequency from one cycle

The logic bench judged every "within 100 ppm" check on the frequency that C1 sets at the one reference edge where the check ran. After the committed parameter files were regenerated with the reach-checked search (the typical search at 985 MHz keeps band 1 at pump code 26), longest_in_band_hop_slow_down (band 1 of the slow file, 974.42 to 771.91 MHz) missed with 102.0 ppm as busy fell, 6.10 us after the hop.

## Cause

In lock the modulator's quantization moves C1 from one reference cycle to the next. A scratch copy of the case printed the C1 frequency every 0.25 us from 6.35 to 16.1 us after the hop: it stayed between -105.8 and +88.2 ppm of the target, with no trend, that is, the loop had settled and the check read the quantization ripple of one cycle. The slow corner has the largest ring gain, so the ripple is largest there. The model's hop analysis (tools/model/analysis.cpp) already reads settling from the mean over 32 cycles.

## Fix

The bench now reads a settled frequency as the mean C1 frequency over the last 32 reference cycles (logic_checks::mean_frequency, with its own tests in tests/test_logic_bench.cpp: a known mean under a +-100 kHz ripple, the window reaching back over earlier values, and too few, no, or non-finite values, which must fail). With it the case reads 12.5 ppm as busy falls, and the bench on the committed parameter files misses only the four checks of down_hop_25pct_slow. The limit of 100 ppm was not changed.
