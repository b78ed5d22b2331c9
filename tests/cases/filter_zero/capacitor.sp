filter zero check case: a capacitor with no series resistor, whose fitted zero lies outside the measured span, expected zero_error_pct none
vzero zero_src 0 dc 0.6 ac 1
rzero zero_src zero 1m
cshunt zero 0 60p
