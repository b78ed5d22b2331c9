poptile standby bench: supply current with pll_en low

.include $ROOT/circuits/poptile.sp

.param enable=0

* The drivers have their own supply, so the block's current is read alone.
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* reference stopped low, through 100 ohm and a kit inverter
vref ref_src 0 {vdd}
rref ref_src ref_in 100
xrefdrv ref_clk ref_in vdrive vss sg13g2_inv_1

* controls and codes through kit buffers
* pll_en and div_en from the parameter enable, cp_en, force_mid, force_low, force_high and clk_en low,
* band 2, pump code 31, P = 6, S = 0
vpll pll_src 0 {vdd*enable}
vlow low 0 0
vhigh high 0 {vdd}
xdpll pll_en pll_src vdrive vss sg13g2_buf_1
xddiv div_en pll_src vdrive vss sg13g2_buf_1
xdcp cp_en low vdrive vss sg13g2_buf_1
xdforce force_mid low vdrive vss sg13g2_buf_1
xdforce_low force_low low vdrive vss sg13g2_buf_1
xdforce_high force_high low vdrive vss sg13g2_buf_1
xdclk clk_en low vdrive vss sg13g2_buf_1
xdb0 band0 low vdrive vss sg13g2_buf_1
xdb1 band1 high vdrive vss sg13g2_buf_1
xdb2 band2 low vdrive vss sg13g2_buf_1
xdi0 icp0 high vdrive vss sg13g2_buf_1
xdi1 icp1 high vdrive vss sg13g2_buf_1
xdi2 icp2 high vdrive vss sg13g2_buf_1
xdi3 icp3 high vdrive vss sg13g2_buf_1
xdi4 icp4 high vdrive vss sg13g2_buf_1
xdi5 icp5 low vdrive vss sg13g2_buf_1
xdi6 icp6 low vdrive vss sg13g2_buf_1
xdp0 p0 low vdrive vss sg13g2_buf_1
xdp1 p1 high vdrive vss sg13g2_buf_1
xdp2 p2 high vdrive vss sg13g2_buf_1
xdp3 p3 low vdrive vss sg13g2_buf_1
xds0 s0 low vdrive vss sg13g2_buf_1
xds1 s1 low vdrive vss sg13g2_buf_1

* poptile and its loads
xpll vdd vss ref_clk pll_en cp_en force_mid band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 clk_en
+ p0 p1 p2 p3 s0 s1 clk_out clk_div div_en force_low force_high vctrl_high vctrl_low poptile
cload clk_out vss 100f
xlogic clk_div_n clk_div vdrive vss sg13g2_inv_1
xlogic_high vctrl_high_n vctrl_high vdrive vss sg13g2_inv_1
xlogic_low vctrl_low_n vctrl_low vdrive vss sg13g2_inv_1

* The operating point with pll_en high and the clock stopped is not run: with the window comparator in
* the top it is no longer found at fast (doc/failures/standby-enabled-operating-point.md).

.control
* pll_en low
alterparam enable = 0
reset
op
let idd_na = -i(vsupply) * 1e9
let clk_pre_v = v(xpll.clk_pre)
let pout_v = v(xpll.pout)
let ck_v = v(xpll.xcounters.ck)
print idd_na clk_pre_v pout_v ck_v
quit
.endc

.end
