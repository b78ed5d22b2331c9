* behavioural V-to-I for the development loop
* ictl sinks 60 uA plus vctrl across 20 kohm, clamped at the window top

.subckt vtoi vdd vss vctrl ibias ictl pll_en cp_en
rdiode ibias vss 50k
bctl ictl vss i='60u + min(max(v(vctrl, vss), 0), v(vdd, vss) - 0.35) / 20k'
rsense vctrl vss 1g
.ends vtoi
