* poptile ring oscillator

.subckt ring vdd vss ictl b0 b1 b2 out vrail

* current master
* The vtoi sinks ictl through xrb, so the drop across xrb biases the cascode gate and no second
* bias branch is needed. About 0.11 V is left across xmm1 and xmm2, which keeps vrail headroom at 1.14 V.
* The master is two units against the rail source's three, so ictl is 2/3 of the rail current. The
* master's own noise then reaches the rail at half the power that a one-unit master gave.
xmm1 am dm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u  $ wide for a low source-gate voltage, so ictl stays above 0.45 V at the slow window top, vgs 0.525 V at L = 0.5 um, 2.4 uA/um (tables/gmid_pmos_typ.tsv)
xmm2 am dm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmmc1 dm ictl am am sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u  $ matches xmm1, own well against body effect
xmmc2 dm ictl am am sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xrb dm ictl vss rppd w=2u l=4u b=0  $ 0.55 kohm, 0.09 V at 160 uA
xcdm dm vdd cap_cmim w=35.4u l=35.4u  $ 1.9 pF, ties the gate to vdd at the 20 MHz ripple; with this and xcict at 0.94 pF, which suited a one-unit master, the slow supply bench read 6.4 ps against 5.8
* The cascode gates sit on ictl, and the rail source's cascode, unlike the master's, has a quiet drain,
* so ictl must follow vdd closely or the two currents part at 20 MHz. 7.5 pF brought the slow supply
* jitter from 5.6 to 4.8 ps, and the pole it makes with the master's input puts 3.3 deg more lag on
* the feed at 1 MHz. 15 pF gave 4.3 ps for 7.5 deg.
xcict1 ictl vdd cap_cmim w=50u l=50u  $ 3.75 pF
xcict2 ictl vdd cap_cmim w=50u l=50u  $ 3.75 pF

* rail source, one and a half times the master
xms1 as dm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xms2 as dm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xms3 as dm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmsc1 vrail ictl as as sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmsc2 vrail ictl as as sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xmsc3 vrail ictl as as sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xcrail vrail vss cap_cmim w=25u l=25u  $ 0.94 pF, supplies the stages' edge currents

* stages
* The pmos is at minimum length because its threshold of about 0.47 V sets the rail. At 0.26 um
* the rail sat 0.05 V higher and the source ran out of headroom sooner.
xp1 n2 out vrail vrail sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u  $ about 5x the nmos for equal edges at a 0.8 V rail
xn1 n2 out vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ twice minimum length for flicker noise
xp2 n3 n2 vrail vrail sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xn2 n3 n2 vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp3 out n3 vrail vrail sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xn3 out n3 vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* band capacitors
* The unit is about a fifth of the node's own capacitance. The first step, from band 0 to band 1,
* is the largest, and it must stay inside one band's span at slow, where the window is narrowest.
* The switches are at minimum length for a low on-resistance.
xc1a out s1a cap_cmim w=3.4u l=3.4u  $ 17 fF unit
xs1a s1a b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ switch width scales with its capacitors, so every bit has the same RC
xc1b1 out s1b cap_cmim w=3.4u l=3.4u
xc1b2 out s1b cap_cmim w=3.4u l=3.4u
xs1b s1b b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc1c1 out s1c cap_cmim w=3.4u l=3.4u
xc1c2 out s1c cap_cmim w=3.4u l=3.4u
xc1c3 out s1c cap_cmim w=3.4u l=3.4u
xc1c4 out s1c cap_cmim w=3.4u l=3.4u
xs1c s1c b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

xc2a n2 s2a cap_cmim w=3.4u l=3.4u
xs2a s2a b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc2b1 n2 s2b cap_cmim w=3.4u l=3.4u
xc2b2 n2 s2b cap_cmim w=3.4u l=3.4u
xs2b s2b b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc2c1 n2 s2c cap_cmim w=3.4u l=3.4u
xc2c2 n2 s2c cap_cmim w=3.4u l=3.4u
xc2c3 n2 s2c cap_cmim w=3.4u l=3.4u
xc2c4 n2 s2c cap_cmim w=3.4u l=3.4u
xs2c s2c b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

xc3a n3 s3a cap_cmim w=3.4u l=3.4u
xs3a s3a b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc3b1 n3 s3b cap_cmim w=3.4u l=3.4u
xc3b2 n3 s3b cap_cmim w=3.4u l=3.4u
xs3b s3b b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc3c1 n3 s3c cap_cmim w=3.4u l=3.4u
xc3c2 n3 s3c cap_cmim w=3.4u l=3.4u
xc3c3 n3 s3c cap_cmim w=3.4u l=3.4u
xc3c4 n3 s3c cap_cmim w=3.4u l=3.4u
xs3c s3c b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* wire loads
cw_out out vss 3f
cw_n2 n2 vss 3f
cw_n3 n3 vss 3f
cw_s1a s1a vss 2f
cw_s1b s1b vss 2f
cw_s1c s1c vss 2f
cw_s2a s2a vss 2f
cw_s2b s2b vss 2f
cw_s2c s2c vss 2f
cw_s3a s3a vss 2f
cw_s3b s3b vss 2f
cw_s3c s3c vss 2f
cw_vrail vrail vss 6f  $ rail wiring and the bias's sense gate
cw_dm dm vss 3f
cw_am am vss 3f
cw_as as vss 3f
cw_ictl ictl vss 3f

.ends ring
