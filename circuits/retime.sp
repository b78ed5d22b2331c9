* poptile divider retiming flop

.subckt retime vdd vss clk d q

* clock delay and phases
* dout moves 0.3 to 0.9 ns after a rising ring edge, so neither edge of clk_ret keeps 100 ps from it at
* 1.1 GHz. The flop samples on the next rising edge, delayed here by four inverters (0.2 ns at fast to
* 0.4 ns at slow). The delay follows the corner as the dout delay does, so the sampling point stays
* after the slowest dout edge and clear of the fastest.
xn1 k1 clk vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ long and narrow first pair sets most of the delay and loads clk_ret lightly, nearest row 107 ps into 5 fF (tables/inverter_slow.tsv, L 0.26 wn 0.5 wp 1)
xp1 k1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xn2 k2 k1 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xp2 k2 k1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
xn3 ckb k2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 84 ps into 10 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xp3 ckb k2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 58 ps into 5 fF (tables/inverter_slow.tsv, L 0.13 wn 0.5 wp 1)
xp4 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* master latch, open while ck is low
xn5 m ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum length in the latches for a short setup window
xp5 m ck d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp6 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn7 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ weak keeper
xp7 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xn8 m ck mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xp8 m ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* slave latch, open while ck is high
xn9 s ck mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp9 s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn10 q s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives clk_div, about 20 fF of wire and the clock pins of the pfd and the logic, 80 ps into 20 fF (tables/inverter_slow.tsv, L 0.13 wn 1 wp 2)
xp10 q s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn11 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ weak keeper
xp11 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xn12 s ckb sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
xp12 s ck sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* wire loads
cw_k1 k1 vss 2f
cw_k2 k2 vss 2f
cw_ckb ckb vss 3f
cw_ck ck vss 3f
cw_m m vss 2f
cw_mb mb vss 2f
cw_mf mf vss 2f
cw_s s vss 2f
cw_sf sf vss 2f

.ends retime
