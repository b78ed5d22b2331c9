prescaler check case: /3 and /4 alternate at every step, expected fmax_ghz 4
.param tin=2.2222222n vdd=1.2
vdd vdd 0 {vdd}
v3 pout mid pulse(0 {vdd} {4*tin} 20p 20p {1.5*tin} {7*tin})
v4 mid 0 pulse(0 {vdd} {7*tin} 20p 20p {1.5*tin} {7*tin})
