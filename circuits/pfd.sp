* poptile phase-frequency detector

.subckt pfd vdd vss ref div cp_en up upb dn dnb

xffup qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1
xffdn qd qdn div vdd rstb vdd vss sg13g2_dfrbp_1

* delayed reset
* The kit flop takes 190 to 370 ps from reset to output, too slow to set the pulse width by itself.
* The pulses are therefore cut at the outputs by killx, and the flops are reset behind them.
xkill kill qu qd vdd vss sg13g2_nand2_1
xrdl kill killd vss rppd w=0.5u l=17u b=0
* 8.5 kohm into about 5 fF sets the rest of the pulse. A large resistor on a small capacitor spread
* least over the corners.
xcdl killd vss cap_cmim w=1u l=1u
xsharp killx killd vdd vss sg13g2_inv_1

xrst rstb killx cp_en vdd vss sg13g2_nor2b_1

* outputs
* The outputs are nor2_2 because a nor2_1 into the pump's nand and the wire gave a runt UP pulse
* at slow, 0.77 V high, which never switched the pump.
xup up qun killx vdd vss sg13g2_nor2_2
xupb upb up vdd vss sg13g2_inv_1
xdn dn qdn killx vdd vss sg13g2_nor2_2
xdnb dnb dn vdd vss sg13g2_inv_1

* wire loads
cw_qu qu vss 2f
cw_qun qun vss 2f
cw_qd qd vss 2f
cw_qdn qdn vss 2f
cw_kill kill vss 2f
cw_killd killd vss 2f
cw_killx killx vss 3f
cw_rstb rstb vss 3f

.ends pfd
