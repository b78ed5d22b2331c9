* poptile program and swallow counters

.subckt counters vdd vss pclk p0 p1 p2 p3 s0 s1 rstb mc dout

* pclk buffer
xnq1 ckb pclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small first stage keeps the prescaler output load near one inverter, 84 ps into 10 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xpq1 ckb pclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq2 ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ eight flops, about 100 fF of clock gates and wire
xpq2 ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* reset inverter
xnr rst rstb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static input, twice minimum length
xpr rst rstb vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* program counter
* It counts down modulo 8 and reloads P after the cycle in which it reads 1. P = 8 loads as 0 and
* wraps to 7, so p3 is not needed. Each flop input stage holds its load multiplexer, x = not (tc ? p : next).
xpa0 ua0 tc vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u  $ three pmos in series, so twice the width of the pulldown pairs, nearest row 120 ps into 5 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 0.75)
xpb0 ua0 p0 vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpc0 va0 tcb ua0 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpd0 va0 c0b ua0 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpk0 x0 ck va0 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xna0 x0 tc wa0 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnb0 wa0 p0 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnc0 x0 tcb wb0 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnd0 wb0 c0b vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xff0 vdd vss ck x0 c0b counters_flop

xdec1 dec1 c1b c0b vdd vss sg13g2_xnor2_1
xpa1 ua1 tc vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpb1 ua1 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpc1 va1 tcb ua1 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpd1 va1 dec1 ua1 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpk1 x1 ck va1 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xna1 x1 tc wa1 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnb1 wa1 p1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnc1 x1 tcb wb1 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnd1 wb1 dec1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
* c1 is reset so that the count cannot read 2 when reset is released
xff1 vdd vss ck x1 rst c1b counters_flop_reset

xborrow borrowb c1b c0b vdd vss sg13g2_nand2_1
xdec2 dec2 c2b borrowb vdd vss sg13g2_xor2_1
xpa2 ua2 tc vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpb2 ua2 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpc2 va2 tcb ua2 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpd2 va2 dec2 ua2 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpk2 x2 ck va2 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xna2 x2 tc wa2 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnb2 wa2 p2 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnc2 x2 tcb wb2 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnd2 wb2 dec2 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xff2 vdd vss ck x2 c2b counters_flop

* end of count
* tc is high in the last cycle of a count. Reset holds it high, so the first edge after reset loads P and S.
xend tcn c1b c2b c0b vdd vss sg13g2_nand3b_1
xpe1 ve tcn vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ nearest row 120 ps into 5 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 0.75)
xpe2 xe ck ve vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xne1 xe tcn vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
xfftc vdd vss ck xe rst tc counters_flop_reset
xntc tcb tc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ tcb drives five input stages
xptc tcb tc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output, high in the first cycle of a count
xpo1 vo tc vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ nearest row 120 ps into 5 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 0.75)
xpo2 xo ck vo vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xno1 xo tc vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
xffo vdd vss ck xo rst doutb counters_flop_reset
xnout dout doutb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u  $ static driver, so dout stays clean when doutb dips at a clock edge, 84 ps into 10 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xpout dout doutb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u

* swallow counter
* A thermometer of S shifts towards mc, so mc is high in the first S cycles of a count.
xpam uam tc vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpbm ubm s1 vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpcm uam s0 ubm vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpdm vam tcb uam vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpem vam t1 uam vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpkm xm ck vam vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xnam xm tc wam vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnbm wam s1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xncm wam s0 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xndm xm tcb wbm vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnem wbm t1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xffm vdd vss ck xm mcb counters_flop
xnmc mc mcb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u  $ static driver for the wire to the prescaler, 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xpmc mc mcb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u

xpa3 ua3 tc vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpb3 ua3 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpc3 va3 tcb ua3 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpd3 va3 t2 ua3 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xpk3 x3 ck va3 vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xna3 x3 tc wa3 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnb3 wa3 s1 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnc3 x3 tcb wb3 vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xnd3 wb3 t2 vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xff3 vdd vss ck x3 t1b counters_flop
xnt1 t1 t1b vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ nearest row 152 ps into 10 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 1)
xpt1 t1 t1b vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u

xpa4 v4 tc vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xpb4 v4 s1 vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xpc4 v4 s0 vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xpk4 x4 ck v4 vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xna4 x4 tc wa4 vss sg13_lv_nmos w=0.9u l=0.26u ng=1 ad=0.31p as=0.31p pd=2.48u ps=2.48u  $ three nmos in series
xnb4 wa4 s1 wb4 vss sg13_lv_nmos w=0.9u l=0.26u ng=1 ad=0.31p as=0.31p pd=2.48u ps=2.48u
xnc4 wb4 s0 vss vss sg13_lv_nmos w=0.9u l=0.26u ng=1 ad=0.31p as=0.31p pd=2.48u ps=2.48u
xff4 vdd vss ck x4 t2b counters_flop
xnt2 t2 t2b vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ nearest row 152 ps into 10 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 1)
xpt2 t2 t2b vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u

* wire loads
cw_ckb ckb vss 2f
cw_ck ck vss 10f
cw_rst rst vss 4f
cw_p3 p3 vss 2f
cw_tc tc vss 6f
cw_tcb tcb vss 6f
cw_tcn tcn vss 2f
cw_c0b c0b vss 3f
cw_c1b c1b vss 3f
cw_c2b c2b vss 3f
cw_dec1 dec1 vss 2f
cw_borrowb borrowb vss 2f
cw_dec2 dec2 vss 2f
cw_doutb doutb vss 2f
cw_mcb mcb vss 2f
cw_t1 t1 vss 2f
cw_t1b t1b vss 2f
cw_t2 t2 vss 2f
cw_t2b t2b vss 2f
cw_x0 x0 vss 2f
cw_ua0 ua0 vss 2f
cw_va0 va0 vss 2f
cw_wa0 wa0 vss 2f
cw_wb0 wb0 vss 2f
cw_x1 x1 vss 2f
cw_ua1 ua1 vss 2f
cw_va1 va1 vss 2f
cw_wa1 wa1 vss 2f
cw_wb1 wb1 vss 2f
cw_x2 x2 vss 2f
cw_ua2 ua2 vss 2f
cw_va2 va2 vss 2f
cw_wa2 wa2 vss 2f
cw_wb2 wb2 vss 2f
cw_xe xe vss 2f
cw_ve ve vss 2f
cw_xo xo vss 2f
cw_vo vo vss 2f
cw_xm xm vss 2f
cw_uam uam vss 2f
cw_ubm ubm vss 2f
cw_vam vam vss 2f
cw_wam wam vss 2f
cw_wbm wbm vss 2f
cw_x3 x3 vss 2f
cw_ua3 ua3 vss 2f
cw_va3 va3 vss 2f
cw_wa3 wa3 vss 2f
cw_wb3 wb3 vss 2f
cw_x4 x4 vss 2f
cw_v4 v4 vss 2f
cw_wa4 wa4 vss 2f
cw_wb4 wb4 vss 2f

.ends counters

* tspc precharge and output stages, qb takes x at the rising edge and a keeper holds it while clk is low
.subckt counters_flop vdd vss clk x qb
xp1 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ twice minimum length, since pclk is at most a third of the ring rate, nearest row 120 ps into 5 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 0.75)
xn1 y x y1 vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ evaluation pair wider than the output pulldown, so y falls before qb can dip far
xn2 y1 clk vss vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xp2 qb y vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  $ nearest row 179 ps into 10 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 0.75)
xn3 qb clk q1 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 q1 y vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper, only while clk is low
* The pull-up is cut by clk and the pull-down runs through the output stage's y device, so the
* keeper drives qb only while the output stage leaves it floating and never meets an edge.
xn7 kq qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ minimum sense inverter, under 1 fF on qb
xp7 kq qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xn8 qb kq q1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ minimum, it only has to beat leakage
xp8 k1 kq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp9 qb clk k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u

cw_y y vss 2f
cw_y1 y1 vss 2f
cw_q1 q1 vss 2f
cw_kq kq vss 2f
cw_k1 k1 vss 2f
.ends counters_flop

* the same with reset, which pulls y low with the precharge cut and so drives qb high
.subckt counters_flop_reset vdd vss clk x rst qb
xp1 y0 clk vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xp3 y rst y0 vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xn1 y x y1 vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xn2 y1 clk vss vss sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xp2 qb y vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xn3 qb clk q1 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 q1 y vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper, only while clk is low
xn7 kq qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp7 kq qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xn8 qb kq q1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp8 k1 kq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp9 qb clk k1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u

cw_y0 y0 vss 2f
cw_y y vss 2f
cw_y1 y1 vss 2f
cw_q1 q1 vss 2f
cw_kq kq vss 2f
cw_k1 k1 vss 2f
.ends counters_flop_reset
