prescaler check case: /4 only, expected fmax_ghz 0
.param tin=2.2222222n vdd=1.2
vdd vdd 0 {vdd}
v4 pout 0 pulse(0 {vdd} {4*tin} 20p 20p {2*tin} {4*tin})
