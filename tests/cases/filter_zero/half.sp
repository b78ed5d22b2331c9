filter zero check case: R halved, the zero doubled, expected zero_error_pct 100
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
rseries zero c1 4.7k
cseries c1 0 56p
cshunt zero 0 3.7p
