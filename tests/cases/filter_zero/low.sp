filter zero check case: R 20% low, the zero at 1/0.8 of the design, expected zero_error_pct 25
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
rseries zero c1 7.52k
cseries c1 0 56p
cshunt zero 0 3.7p
