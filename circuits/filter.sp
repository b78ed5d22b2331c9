* poptile loop filter

.subckt filter vdd vss vctrl force_mid force_low force_high

* zero
xr vctrl c1 vss rppd w=2u l=72u b=0  $ 36 squares and two heads, 9.4 kohm at typical
xc1a c1 vss cap_cmim w=96.6u l=96.6u  $ four 14 pF plates make C1 = 56 pF, a 0.30 MHz zero whose time constant sets how fast a hop's last 100 ppm settles
xc1b c1 vss cap_cmim w=96.6u l=96.6u
xc1c c1 vss cap_cmim w=96.6u l=96.6u
xc1d c1 vss cap_cmim w=96.6u l=96.6u

* shunt pole
xc2 vctrl vss cap_cmim w=49.7u l=49.7u  $ 3.7 pF, a sixteenth of C1

* force to vmid
* The legs are switched at the rails, where the switches see the full supply on their gates. A
* transmission gate at mid-supply has barely a threshold of drive and was most of the source
* resistance. vctrl follows C1 through xr in about 50 ns. Each switch is a stack of two short
* devices because a single one leaks into C1 while off: at slow, longer lv devices leak more, not less.
xpdiv1 ptop force_midb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=19.52u ps=28.24u  $ two in series, about 100 ohm on, small against the legs
xpdiv2 rtop force_midb ptop vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  $ half width, since its drain leakage into C1 sets the network's share
xrtop rtop c1 vss rppd w=2u l=21u b=0  $ 3 kohm legs with their switches, a 1.5 kohm source that settles 60 pF in about 0.1 us, drawing 160 to 230 uA while forced; 2 um shorter than xrbot for the pmos stack
xrbot c1 rbot vss rppd w=2u l=23u b=0
xndiv1 rbot force_mid nbot vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  $ two in series, about 100 ohm on, small against the legs
xndiv2 nbot force_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u

xpinv force_midb force_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ static control
xninv force_midb force_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* force to the window ends
* force_low and force_high come only with force_mid and put a second leg beside one of its legs, which
* gives vdd b/(2a+b) and 2 vdd b/(a+2b) for a top leg a and a bottom leg b. The loop model takes both
* levels and their time constants from vmid alone, so the second legs are exact copies.
xrlow c1 rlow vss rppd w=2u l=23u b=0  $ copy of xrbot, so two bottom legs give vdd/3 when vmid is vdd/2
xnlow1 rlow force_low nlow vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  $ copy of xndiv1
xnlow2 nlow force_low vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  $ copy of xndiv2

xphigh1 phigh force_highb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=19.52u ps=28.24u  $ copy of xpdiv1
xphigh2 rhigh force_highb phigh vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  $ copy of xpdiv2
xrhigh rhigh c1 vss rppd w=2u l=21u b=0  $ copy of xrtop, so two top legs give 2 vdd/3 when vmid is vdd/2

xpinv_high force_highb force_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy of xpinv
xninv_high force_highb force_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cw_c1 c1 vss 20f
cw_rtop rtop vss 2f
cw_rbot rbot vss 2f
cw_ptop ptop vss 1f
cw_nbot nbot vss 1f
cw_force_midb force_midb vss 5f
cw_rlow rlow vss 2f
cw_rhigh rhigh vss 2f
cw_nlow nlow vss 1f
cw_phigh phigh vss 1f
cw_force_highb force_highb vss 5f

.ends filter
