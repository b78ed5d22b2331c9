prescaler check case: no pout node, expected fmax_ghz 0
.param tin=2.2222222n vdd=1.2
vdd vdd 0 {vdd}
rload other 0 1k
vother other 0 {vdd}
