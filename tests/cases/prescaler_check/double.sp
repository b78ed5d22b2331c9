prescaler check case: /6 and /8 alternate, twice the right ratios, expected fmax_ghz 0
.param tin=2.2222222n vdd=1.2
vdd vdd 0 {vdd}
v3 pout mid pulse(0 {vdd} {4*tin} 20p 20p {3*tin} {14*tin})
v4 mid 0 pulse(0 {vdd} {10*tin} 20p 20p {3*tin} {14*tin})
