prescaler check case: pout stuck at half the supply, expected fmax_ghz 0
.param tin=2.2222222n vdd=1.2
vdd vdd 0 {vdd}
vstuck pout 0 {vdd/2}
