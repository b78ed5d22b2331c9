* poptile output buffer

.subckt buffer vdd vss in pll_en clk_en clk_out clk_pre clk_ret

* level shifter
* The tap only swings to the ring rail, so it is ac-coupled into an inverter that biases itself at its
* own trip point through xrfb. The inverter then switches at the mean of the tap whatever the rail,
* and draws no static current.
xcin in a cap_cmim w=5.2u l=5.2u  $ 40 fF, several times the gate load of a, so little tap swing is lost
xrfb a f vss rppd w=0.5u l=115u b=0  $ 60 kohm, a 3 ns high-pass with xcin, slow for the clock and fast for 20 MHz on vdd
xtn f pll_en s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ a few kohm in series with 60 kohm
xtp f pll_enb s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* disable
* While pll_en is low the feedback is cut and a is pulled to vdd, so s1 is low and every branch holds
* a rail level (clk_pre and clk_ret low) with no current through xrfb.
xnen pll_enb pll_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static input, smallest useful device
xpen pll_enb pll_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpa a pll_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ small, its drain adds well under 1 fF to the 40 fF on a
xn1 s1 a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ minimum length for a light tap, 13 to 20 fF over the bands, 55 ps into 20 fF (tables/inverter_typ.tsv, L 0.13 wn 1 wp 2)
xp1 s1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ twice the nmos for a trip point near mid-supply

* clock restore
xn2 c2 s1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ fanout of two into the branches and the gate, nearest row 37 ps into 20 fF (tables/inverter_typ.tsv, L 0.13 wn 2 wp 4)
xp2 c2 s1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* divider branches
xn3 clk_pre c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ prescaler clock, about 12 fF of flop gates and wire, 39 ps into 10 fF (tables/inverter_typ.tsv, L 0.13 wn 1 wp 2)
xp3 clk_pre c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn4 clk_ret c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same as clk_pre, so the two clocks keep one delay
xp4 clk_ret c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* synchronizer clock
* The enable flops clock on the falling edge of c2, one inverter late, so the enable only moves
* while c2 holds the gate closed.
xn5 ckf c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ smallest useful, two flops and xn7, 91 ps into 20 fF (tables/inverter_typ.tsv, L 0.13 wn 0.5 wp 1)
xp5 ckf c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn7 ckd ckf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ local complement keeps the flops off c2, 57 ps into 10 fF (tables/inverter_typ.tsv, L 0.13 wn 0.5 wp 1)
xp7 ckd ckf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable synchronizer
* The flops must regenerate. A dynamic flop keeps a mid-level sample for a whole cycle when clk_en
* moves at the sampling edge, and the gate then cuts a clk_out pulse short.
xsync1 vdd vss ckf ckd clk_en q1 buffer_flop
xsync2 vdd vss ckf ckd q1 enable buffer_flop

* clock gate
xn31 g c2 g1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ c2 next to the output, series pair twice the single width, nearest row 38 ps into 20 fF (tables/inverter_typ.tsv, L 0.13 wn 2 wp 5)
xn32 g1 enable vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xp31 g c2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u  $ at 3 um the slow rise of g gave 56% duty at slow
xp32 g enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ only holds g high while gated

* tile clock driver
xn6 clk_out g vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u  $ 100 fF at a fanout of about four, four times the 37 ps row into 20 fF (tables/inverter_typ.tsv, L 0.13 wn 2 wp 4)
xp6 clk_out g vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u

* wire loads
cw_a a vss 2f
cw_f f vss 2f
cw_pll_enb pll_enb vss 2f
cw_s1 s1 vss 2f
cw_c2 c2 vss 4f
cw_ckf ckf vss 3f
cw_ckd ckd vss 3f
cw_q1 q1 vss 2f
cw_enable enable vss 2f
cw_g g vss 3f
cw_clk_en clk_en vss 2f

.ends buffer

* static positive-edge flop, ckb the complement of ck
.subckt buffer_flop vdd vss ck ckb d q

* master latch, open while ck is low
xn1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ near minimum throughout, the data is a static enable
xp1 d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 m ck mf1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 mf1 mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3 m ckb mf2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4 mf2 mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* slave latch, open while ck is high
xn5 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp5 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the gate's enable pair, about 6 fF, 30 ps into 5 fF (tables/inverter_typ.tsv, L 0.13 wn 1 wp 2)
xp6 q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn7 s ckb sf1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn8 sf1 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp7 s ck sf2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp8 sf2 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cw_m m vss 2f
cw_mb mb vss 2f
cw_s s vss 2f

.ends buffer_flop
