* poptile tspc 3/4 prescaler

.subckt prescaler vdd vss clk mc rstb pout

* mode inverter
xnm mcb mc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static input, smallest useful device
xpm mcb mc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset release
* rstb is asserted at once but released only through a latch open while clk is high. Straight to the
* flops, a release a few picoseconds before a rising edge gave a first count of 11 where 12 was set.
* Released while clk is high, both flops leave reset together and y precharges over the low phase after.
xnck clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ smallest useful, about 1 fF more on clk_pre
xpck clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnl rl clk rstb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static data, smallest useful pass gate
xpl rl clkb rstb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnlb rlb rl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xplb rlb rl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnlf rlf rlb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ weak keeper, regenerates a release that meets the falling edge
xplf rlf rlb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xnlk rl clkb rlf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xplk rl clk rlf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xnr1 rst rstb rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ nand of rstb and the latch, series pair at twice the single width
xnr2 rn rl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr1 rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr2 rst rl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* state flops, d1 = q2 and d2 = q1 and not (mc and q2)
xff1 vdd vss clk q2b rst q1b prescaler_flop
xff2 vdd vss clk d2 rst q2b prescaler_flop

* mode gates
* NOR1 goes high only in state 11 with mc high, and NOR2 then stops q2 from rising, so 11 returns to 00
* and one input cycle is swallowed. Both gates sit in the one-cycle loop from q2b to d2, so they are
* sized for speed at 1.25 GHz, slow corner.
xpa1 a1 mcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series pmos pair at twice the nmos width of a plain inverter, 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xpa2 nor1 q2b a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna1 nor1 mcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xna2 nor1 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb1 b1 q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xpb2 d2 nor1 b1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb1 d2 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb2 d2 nor1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output driver
xno pout q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the counters' clock buffer and 4 fF of wire, 43 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 1 wp 2)
xpo pout q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
cw_rst rst vss 2f
cw_clkb clkb vss 2f
cw_rl rl vss 2f
cw_rlb rlb vss 2f
cw_rlf rlf vss 2f
cw_rn rn vss 2f
cw_mcb mcb vss 2f
cw_q1b q1b vss 3f
cw_q2b q2b vss 3f
cw_nor1 nor1 vss 2f
cw_d2 d2 vss 2f
cw_a1 a1 vss 2f
cw_b1 b1 vss 2f

.ends prescaler

* positive-edge tspc flop with reset, output qb, held by a keeper while clk is low
* rst pulls y low with the precharge cut, so qb is driven high with the clock stopped or running.
.subckt prescaler_flop vdd vss clk d rst qb

* input stage, x follows d while clk is low
xp1 x1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ minimum length, and a series pair wide enough to pull x up within half a 1.25 GHz cycle at slow, 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 0.75)
xp2 x clk x1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* precharge stage, y falls at the rising edge when x is high
xp3 y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp4 y rst y1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ as wide as the precharge device, with which it is in series
xn2 y x y2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ evaluation pair wider than the output pulldown, so y falls before qb can dip, 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 0.75)
xn3 y2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn4 y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stage, qb holds while clk is low
xp5 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ 86 ps into 10 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1.25)
xn5 qb clk q1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xn6 q1 y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u

* keeper, only while clk is low
* The pull-up is cut by clk and the pull-down runs through the output stage's y device, so the
* keeper drives qb only while the output stage leaves it floating and never meets an edge.
xn7 kq qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ minimum sense inverter, under 1 fF on qb
xp7 kq qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xn8 qb kq q1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ minimum, it only has to beat leakage
xp8 k1 kq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp9 qb clk k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u

* wire loads
cw_x1 x1 vss 2f
cw_x x vss 2f
cw_y1 y1 vss 2f
cw_y y vss 2f
cw_y2 y2 vss 2f
cw_q1 q1 vss 2f
cw_kq kq vss 2f
cw_k1 k1 vss 2f

.ends prescaler_flop
