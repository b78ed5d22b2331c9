* poptile vctrl window comparator

.subckt window vdd vss vctrl pll_en vctrl_high vctrl_low

* enable
xpen pll_enb pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xnen pll_enb pll_en vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static

* threshold ladder
* The taps are ratios of vdd, 7/24 and 17/24, because the window edges move with vdd. They sit on
* the edges at 1.2 V and 17.5 mV off them at 1.14 V and 1.26 V, and need no reference.
xrtop vdd tap_high vss rppd w=0.5u l=93.42u b=6  $ 7 of 24 units of 50 kohm, 1 uA at 1.2 V
xrmid tap_high tap_low vss rppd w=0.5u l=96u b=9  $ 10 units
xrbot tap_low ladder_foot vss rppd w=0.5u l=94.26u b=6  $ 7 units
xnlad ladder_foot pll_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 1 kohm, under 1 mV on the low tap
* A step of vctrl drags each tap through the reference side's gate capacitance, and the 250 kohm
* ladder lets it recover only over a few hundred ns. The caps hold the kick to a few mV.
xchigh tap_high vss cap_cmim w=36.5u l=36.5u  $ 2 pF
xclow tap_low vss cap_cmim w=36.5u l=36.5u  $ 2 pF

* bias
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA reference
xrbias pbias bias_foot vss rppd w=0.5u l=96u b=13  $ 0.7 Mohm with about 0.35 V across it
xnbsw bias_foot pll_en nbias vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ series switch
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA reference
xpboff pbias pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off every pmos source
xnboff nbias pll_enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off every nmos source

* high comparator, nmos pair
xnht1 high_tail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two units, 1 uA tail
xnht2 high_tail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnhin high_mirror vctrl high_tail vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ weak inversion, 2.5 mV sigma for about 6 fF on vctrl
* The reference side is nine units, three in series three times, so it keeps the unit's W/L and
* its mismatch adds a ninth of the unit's variance.
xnhr1 high_out tap_high high_s1 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr2 high_s1 tap_high high_s2 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr3 high_s2 tap_high high_tail vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr4 high_out tap_high high_s3 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr5 high_s3 tap_high high_s4 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr6 high_s4 tap_high high_tail vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr7 high_out tap_high high_s5 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr8 high_s5 tap_high high_s6 vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnhr9 high_s6 tap_high high_tail vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xphd high_mirror high_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long load for matching
xpho high_out high_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xphoff high_mirror pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off the load, since the pair conducts with both taps at vdd

* high hysteresis
xphy high_hyst pbias vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xphyo high_out high_gain high_hyst vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xphym high_mirror vctrl_high high_hyst vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xchyst vss high_hyst vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate capacitor, about 10 fF

* high gain stage and driver
xph2 high_gain high_out vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ copy of xphd at the same current, so it trips with high_out at the mirror's own voltage
xnh2 high_gain nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA load
xph2off high_gain pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, holds vctrl_high low
xphd3 vctrl_high high_gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnhd3 vctrl_high high_gain vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low comparator, pmos pair
xplt1 low_tail pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two units, 1 uA tail
xplt2 low_tail pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplin low_mirror vctrl low_tail vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2.5 mV sigma for about 3 fF on vctrl
xplr1 low_out tap_low low_s1 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nine units as in the nmos pair
xplr2 low_s1 tap_low low_s2 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr3 low_s2 tap_low low_tail vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr4 low_out tap_low low_s3 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr5 low_s3 tap_low low_s4 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr6 low_s4 tap_low low_tail vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr7 low_out tap_low low_s5 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr8 low_s5 tap_low low_s6 vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplr9 low_s6 tap_low low_tail vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnld low_mirror low_mirror vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long load for matching
xnlo low_out low_mirror vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low hysteresis
xnly low_hyst nbias vss vss sg13_lv_nmos w=0.15u l=48u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnlyo low_out low_gain low_hyst vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnlym low_mirror low_gainb low_hyst vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclyst vdd low_hyst vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate capacitor, about 10 fF, as xchyst

* low gain stage and driver
xnl2 low_gain low_out vss vss sg13_lv_nmos w=0.3u l=4.8u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ copy of xnld at the same current
xpl2 low_gain pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA load
xnl2off low_gain pll_enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, holds vctrl_low low
xpli low_gainb low_gain vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnli low_gainb low_gain vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpld3 vctrl_low low_gainb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnld3 vctrl_low low_gainb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
cw_vctrl vctrl vss 2f
cw_tap_high tap_high vss 3f
cw_tap_low tap_low vss 3f
cw_pbias pbias vss 3f
cw_nbias nbias vss 3f
cw_bias_foot bias_foot vss 1f
cw_ladder_foot ladder_foot vss 1f
cw_pll_enb pll_enb vss 3f
cw_high_tail high_tail vss 2f
cw_high_mirror high_mirror vss 2f
cw_high_out high_out vss 2f
cw_high_s1 high_s1 vss 0.5f
cw_high_s2 high_s2 vss 0.5f
cw_high_s3 high_s3 vss 0.5f
cw_high_s4 high_s4 vss 0.5f
cw_high_s5 high_s5 vss 0.5f
cw_high_s6 high_s6 vss 0.5f
cw_high_hyst high_hyst vss 1f
cw_high_gain high_gain vss 2f
cw_low_tail low_tail vss 2f
cw_low_mirror low_mirror vss 2f
cw_low_out low_out vss 2f
cw_low_s1 low_s1 vss 0.5f
cw_low_s2 low_s2 vss 0.5f
cw_low_s3 low_s3 vss 0.5f
cw_low_s4 low_s4 vss 0.5f
cw_low_s5 low_s5 vss 0.5f
cw_low_s6 low_s6 vss 0.5f
cw_low_hyst low_hyst vss 1f
cw_low_gain low_gain vss 2f
cw_low_gainb low_gainb vss 2f
cw_vctrl_high vctrl_high vss 2f
cw_vctrl_low vctrl_low vss 2f

.ends window
