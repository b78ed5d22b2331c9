filter zero check case: R 20% high, the zero at 1/1.2 of the design, expected zero_error_pct 16.6667
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
rseries zero c1 11.28k
cseries c1 0 56p
cshunt zero 0 3.7p
