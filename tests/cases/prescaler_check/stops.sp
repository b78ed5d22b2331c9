prescaler check case: alternates up to 1.0 GHz and divides by 4 only above, expected fmax_ghz 1
.param tin=2.2222222n vdd=1.2
.param fails={tin < 0.98n ? 1 : 0}
vdd vdd 0 {vdd}
v3 pout mid pulse(0 {vdd} {4*tin} 20p 20p {1.5*tin} {fails ? 4*tin : 7*tin})
v4 mid 0 pulse(0 {vdd*(1-fails)} {7*tin} 20p 20p {1.5*tin} {7*tin})
