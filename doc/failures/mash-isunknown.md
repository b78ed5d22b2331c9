# Unknown check on a concatenation in Icarus 13

The first version of tests/mash_tb.sv failed its range check on every cycle of every case, while the mean and decode checks passed. Icarus 13 returned 1 from $isunknown({ratio, ratio_p, ratio_s}) with every bit known, which a three-line test reproduced. $isunknown on each output alone gives the right answer, so the testbench now tests ratio, ratio_p and ratio_s one at a time. The reset check fails as it should on a copy of the RTL whose ratio register resets to an unknown value.
