filter zero check case: R at 4.5 times the design, a zero below the measured span, expected zero_error_pct none
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
rseries zero c1 42.3k
cseries c1 0 56p
cshunt zero 0 3.7p
