filter zero check case: no source at the filter's input, expected zero_error_pct none
rseries zero c1 9.4k
cseries c1 0 56p
cshunt zero 0 3.7p
