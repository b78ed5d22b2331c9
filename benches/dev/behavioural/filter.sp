* behavioural second-order filter for the development loop

.subckt filter vdd vss vctrl force_mid force_low force_high
rzero vctrl c1 9.4k
cone c1 vss 80p
ctwo vctrl vss 5.3p
rsense force_mid vss 100meg
rsense_low force_low vss 100meg
rsense_high force_high vss 100meg
.ends filter
