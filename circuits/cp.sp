* poptile charge pump

.subckt cp vdd vss up upb dn dnb cp_en icpref i0 i1 i2 i3 i4 i5 i6 out pll_en

* unit current input
xnref icpref icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8  $ eight 0.75 uA units take the 6 uA of icpref, long so the diode sits at 0.4 to 0.48 V

* binary dac
xnb0 db0 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ the dac bits are whole units of the input diode, 1 to 64
xnb1 db1 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
xnb2 db2 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xnb3 db3 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xnb4 db4 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xnb5 db5 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32
xnb6 db6 icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64
xns0 pgate i0 db0 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ bit switches scale with their bit, so each drops the same few mV
xns1 pgate i1 db1 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
xns2 pgate i2 db2 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xns3 pgate i3 db3 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xns4 pgate i4 db4 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xns5 pgate i5 db5 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32
xns6 pgate i6 db6 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64
* The units of a bit that is off are steered to vdd, so every unit stays saturated and a code step
* moves no gate charge onto icpref. Switched off at the drain, they kicked icpref by 33 mV at a step
* from 8 to 127, and the DN current took over 300 ns to settle.
xndump0 vdd i0b db0 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  $ copy of xns0
xndump1 vdd i1b db1 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
xndump2 vdd i2b db2 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xndump3 vdd i3b db3 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xndump4 vdd i4b db4 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
xndump5 vdd i5b db5 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32
xndump6 vdd i6b db6 vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64
xpib0 i0b i0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xnib0 i0b i0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib1 i1b i1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib1 i1b i1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib2 i2b i2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib2 i2b i2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib3 i3b i3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib3 i3b i3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib4 i4b i4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib4 i4b i4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib5 i5b i5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib5 i5b i5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpib6 i6b i6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnib6 i6b i6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pmos reference
xpd pdeg pgate vdd vdd sg13_lv_pmos w=166u l=1.7u ng=8 ad=28.2p as=28.2p pd=171u ps=171u  $ the W/L of 96/1 um, which stays near weak inversion at 95 uA and leaves the cascode its headroom (gm/ID 11, tables/gmid_pmos_typ.tsv), at three times that area for matching
xpdc pgate pcas pdeg vdd sg13_lv_pmos w=96u l=1u ng=8 ad=16.3p as=16.3p pd=101u ps=101u  $ same size as the source it cascodes

* cascode bias
* Each cascode gate is a diode fed by a quarter copy of the dac current, so the mirror drop tracks
* the code from 0.75 to 95 uA instead of starving the cascode at one end of the range. A fixed
* 3 uA floor is added to each diode, because on a quarter of a low code alone the cascode gates
* drifted for over 100 ns after a code step and pulled charge out of the mirror drains.
xpbd pcas pcas vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ sets the pmos mirror drop to about 0.12 V at code 127 and 0.10 V at code 10, gm/ID 9 at L = 1 um, 1.7 uA/um at code 40 with the floor (tables/gmid_pmos_typ.tsv)
xnbq pcas ngate vss vss sg13_lv_nmos w=12u l=2u ng=2 ad=2.04p as=2.04p pd=13.4u ps=13.4u  $ quarter of the nmos mirror by W/L, kept at 2 um because at 4 um its leakage raised the standby current at slow by 76 nA
xnbd ncas ncas vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ sets the nmos mirror drop to 0.22 to 0.34 V at slow, from code 8 to 127
xpbq ncas pgate vdd vdd sg13_lv_pmos w=42u l=1.7u ng=2 ad=7.14p as=7.14p pd=43.4u ps=43.4u  $ quarter of the pmos mirror
xnbf pcas icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4  $ 3 uA floor for pcas, four units of icpref
xpbf ncas pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 3 uA floor for ncas, half of xpbb

* up source
xps uss pgate vdd vdd sg13_lv_pmos w=166u l=1.7u ng=8 ad=28.2p as=28.2p pd=171u ps=171u  $ copy of xpd
xpsc ucom pcas uss vdd sg13_lv_pmos w=96u l=1u ng=8 ad=16.3p as=16.3p pd=101u ps=101u  $ copy of xpdc

* copy into the nmos reference
xpm mss pgate vdd vdd sg13_lv_pmos w=166u l=1.7u ng=8 ad=28.2p as=28.2p pd=171u ps=171u  $ copy of xpd
xpmc nref pcas mss vdd sg13_lv_pmos w=96u l=1u ng=8 ad=16.3p as=16.3p pd=101u ps=101u  $ copy of xpdc

* nmos reference
* The mirror gate is taken through a follower because at low codes the mirror runs in weak
* inversion with a gate below 0.25 V, too low to keep the reference cascode saturated. The
* follower can only pull ngate up, so a fixed sink under it sets how fast ngate falls.
* The cascodes are 1.7 um long. Shorter ones pull the zero-lag charge at fast below -0.5 fC
* (-0.52 fC at 1.4 um), and longer ones load the reference loop with their gate and source
* capacitance (43 deg at fast at 2 um).
xndc nref ncas ndeg vss sg13_lv_nmos w=165u l=1.7u ng=8 ad=28.1p as=28.1p pd=170u ps=170u  $ wide so its drop at 95 uA fits under the 0.35 V window floor
xnf vdd nref ngate vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ shifts nref 0.27 to 0.39 V above ngate from code 8 to 127 at slow, with the fixed sink, which keeps xndc saturated
xnfd ngate ngate vss vss sg13_lv_nmos w=24u l=4u ng=2 ad=4.08p as=4.08p pd=25.4u ps=25.4u  $ a quarter of xnd, so the follower carries a quarter of the code current
xnfs ngate icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32  $ 24 uA fixed sink, so ngate falls quickly after a step to a low code, where xnfd alone lets it creep
xcnref nzero vss cap_cmim w=31.6u l=31.6u  $ 1.5 pF, the dominant pole of the reference loop
xrnref nref nzero vss rppd w=1u l=11u b=0  $ 3 kohm, a zero near the 40 MHz crossover at code 127, which wins back the margin taken by the gate load of the larger mirror
xnd ndeg ngate vss vss sg13_lv_nmos w=96u l=4u ng=8 ad=16.3p as=16.3p pd=101u ps=101u  $ the W/L of 48/2 um, which stays near weak inversion at 95 uA, at four times that area for matching

* dn sink
xnsc dcom ncas dss vss sg13_lv_nmos w=165u l=1.7u ng=8 ad=28.1p as=28.1p pd=170u ps=170u  $ copy of xndc
xnsk dss ngate vss vss sg13_lv_nmos w=96u l=4u ng=8 ad=16.3p as=16.3p pd=101u ps=101u  $ copy of xnd

* steering switches
* Minimum length here because their drop at 95 uA comes out of the 0.35 V headroom.
xpsw_out out pout ucom vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=2.72p pd=18.7u ps=18.7u  $ about 70 mV at 95 uA with out at the window top, kept narrow for its charge injection
xpsw_dum dummy pdum ucom vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=2.72p pd=18.7u ps=18.7u  $ matches xpsw_out so the source node does not move when the current is steered
xnsw_out out nout dcom vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ about 25 mV at 95 uA with out at the window floor
xnsw_dum dummy ndum dcom vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ matches xnsw_out

* power-down
* With the bias off, xnf's leakage lifts ngate to about 0.13 V at typical, and xnbq then draws
* 0.3 uA through xpbd, so both mirror gates are held off while pll_en is low.
xppen pll_enb pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xnpen pll_enb pll_en vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xpdpg pgate pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off every pmos mirror
xndng ngate pll_enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off every nmos mirror and xnbq

* switch drive
* UP and DN pass the same three stages to every switch gate: a nand with cp_en, an inverter or an
* always-on transmission gate matched to it, and a final inverter sized for the switch gate. The
* out and dummy gates of one command then cross near mid-swing, so the source node keeps a path.
xpua1 ua up vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ drives the splitter inverter and, through the transmission gate, a final inverter, about 20 fF
xpua2 ua cp_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnua1 ua up nua vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wider than the pull-ups for the series pair
xnua2 nua cp_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpub ub ua vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fanout of about 3 into the final inverter
xnub ub ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnut uc vdd ua vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matched to the delay of xpub and xnub
xput uc vss ua vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpuo pout ub vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ 35 fF of switch gate in about 50 ps at slow (tables/inverter_slow.tsv, L 0.13 wn 2 wp 4 at 20 fF, doubled)
xnuo pout ub vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpud pdum uc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ copy of xpuo
xnud pdum uc vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xpda1 da dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ copy of the up stages
xpda2 da cp_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnda1 da dn nda vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnda2 nda cp_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdb db da vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndb db da vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndt dc vdd da vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdt dc vss da vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdo nout dc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 20 fF of switch gate in about 50 ps at slow (tables/inverter_slow.tsv, L 0.13 wn 2 wp 4)
xndo nout dc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdd ndum db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ copy of xpdo
xndd ndum db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* follower bias
xntn ntail icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8  $ 6 uA tails, enough to sink the up/dn mismatch at code 127
xnbp pbias icpref vss vss sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xpbb pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ drop of about 0.1 V for the pmos tail, gm/ID 12 at L = 1 um, 0.88 uA/um (tables/gmid_pmos_typ.tsv)
xptp ptail pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u

* dummy follower
* Two unity-gain stages in parallel cover the window, the pmos pair at the bottom and the nmos
* pair at the top.
xpi1 pl out ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ weak inversion for input range, gm/ID 20 at L = 0.5 um, 0.44 uA/um (tables/gmid_pmos_typ.tsv)
xpi2 dummy dummy ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xnl1 pl pl vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long load keeps the follower offset to a few mV
xnl2 dummy pl vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xni1 nl out ntail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ weak inversion for input range, gm/ID 23 at L = 0.5 um, 0.71 uA/um (tables/gmid_nmos_typ.tsv)
xni2 dummy dummy ntail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpl1 nl nl vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long load keeps the follower offset to a few mV
xpl2 dummy nl vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

xcdum dummy vss cap_cmim w=30u l=30u  $ 1.35 pF, so 95 uA from one branch alone for 1.4 ns moves the dummy by 0.1 V

* wire loads
cw_pgate pgate vss 30f
cw_i0b i0b vss 2f
cw_i1b i1b vss 2f
cw_i2b i2b vss 2f
cw_i3b i3b vss 2f
cw_i4b i4b vss 2f
cw_i5b i5b vss 2f
cw_i6b i6b vss 2f
cw_pcas pcas vss 20f
cw_ngate ngate vss 20f
cw_ncas ncas vss 20f
cw_ucom ucom vss 5f
cw_dcom dcom vss 5f
cw_pout pout vss 5f
cw_pdum pdum vss 5f
cw_nout nout vss 5f
cw_ndum ndum vss 5f
cw_dummy dummy vss 10f
cw_ua ua vss 2f
cw_ub ub vss 2f
cw_uc uc vss 2f
cw_da da vss 2f
cw_db db vss 2f
cw_dc dc vss 2f
cw_pll_enb pll_enb vss 2f

.ends cp
