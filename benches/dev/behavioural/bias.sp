* behavioural bias for the development loop

.subckt bias vdd vss ref_clk pll_en vrail ivtoi icpref
iivtoi vdd ivtoi dc 10u
bicpref vdd icpref i='7.5u * v(vrail, vss)'
rsense_vrail vrail vss 100meg
rsense_ref ref_clk vss 100meg
rsense_en pll_en vss 100meg
.ends bias
