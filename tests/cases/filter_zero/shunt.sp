filter zero check case: C2 at 20 pF, which leaves the series conductance as it is, expected zero_error_pct 0
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
rseries zero c1 9.4k
cseries c1 0 56p
cshunt zero 0 20p
