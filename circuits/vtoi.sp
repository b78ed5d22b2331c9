* poptile V-to-I converter

.subckt vtoi vdd vss vctrl ibias ictl pll_en cp_en

* power-down
* With pll_en low every mirror gate is held off and gp at vdd. The pmos pair would then conduct from
* gp through tp into xmkd, so each side of the pair reaches tp through its own switch, which opens.
* The switches sit in the sources because tp follows vctrl, not the supply. A switch between xmpa
* and gp tied gp to the quiet pll_enb through its gate and raised the supply bench's jitter by 4%.
xmien pll_enb pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xmnen pll_enb pll_en vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xmdpb pb pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off the pmos tail, the clamp reference and xmb3
xmdgp gp pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off xm1, xm2 and xmk
xmdbf ibf pll_enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch, turns off every nmos mirror

* bias from ibias
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 10 uA reference diode, gm/ID 10 at L = 1 um, 5.3 uA/um (tables/gmid_nmos_typ.tsv)
xmb1 pb ibf vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ pmos reference diode, gm/ID 8 at L = 1 um, 2.4 uA/um (tables/gmid_pmos_typ.tsv)
xmb3 vcn pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmb2 vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak diode, vcn near 0.84 V at slow where 0.99 V left xmcas in triode, passing the ictl node's supply ripple into the current; at 0.77 V the output mirror lost its headroom at the fast window top

* bias line filter
* ivtoi sets the 50 uA offset and bleed at five times its own size, so its noise and the diode's would
* reach ictl inside and above the loop bandwidth. Every mirror of the diode takes its gate from ibf.
* The pole sits near 30 kHz, where the loop still suppresses the ring's own drift, and a 5 us time
* constant would hold the ring off its final frequency through the reach counts, so xmbyp shorts xrf
* from pll_en until cp_en rises.
xrf ibias ibf vss rppd w=0.5u l=320u b=0  $ 170 kohm, with xcf a pole near 30 kHz; its own noise is filtered by the same pole
xcf ibf vss cap_cmim w=141.4u l=141.4u  $ 30 pF, to vss, where the mirrors' sources are
xmbyp ibias cp_enb ibf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 2 kohm with its source near 0.5 V at slow, so the bypassed pole is near 0.4 MHz; short, so the charge it leaves on xcf when it opens is a few fC
xmcbp cp_enb cp_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xmcbn cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static

* nmos input pair, active in the upper part of the window
xmnt tn ibf vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 10 uA tail, gm/ID 10 at L = 1 um, 5.3 uA/um (tables/gmid_nmos_typ.tsv)
xmna gp vctrl tn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ gm/ID 20 at L = 0.5 um, 1.2 uA/um (tables/gmid_nmos_typ.tsv)
xmnb dn x tn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmld dn dn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long, so its diode sits close to gp and the offset stays small, gm/ID 8 at L = 1 um, 2.4 uA/um (tables/gmid_pmos_typ.tsv)
xmlo gp dn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pmos input pair, active in the lower part of the window
* The pair is narrow and its tail is 20 uA so that its common source stays above gp at the
* window bottom at fast. An 8 um pair left x 20 mV above vctrl there.
xmpt tp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ gm/ID 8 at L = 1 um, 2.2 uA/um at the window bottom (tables/gmid_pmos_typ.tsv)
xmpa gp vctrl sa tp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gm/ID 4 at L = 0.5 um, 9.3 uA/um at the window bottom (tables/gmid_pmos_typ.tsv)
xmpb dp x sb tp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmssa sa pll_enb tp tp sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ series switch with its body at tp, 0.6 kohm at the window bottom, a thirtieth of xmpa's 1/gm
xmssb sb pll_enb tp tp sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xmssa
xmkd dp dp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow and long to lift its diode toward gp
xmko gp dp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* resistor driver and its copy
* The resistor is driven from a pmos so that x can reach vdd - 0.35 V. An nmos follower would
* need its gate a threshold above the window top.
xm1 x gp vdd vdd sg13_lv_pmos w=60u l=1u ng=4 ad=11.4p as=15.9p pd=61.5u ps=92.1u  $ 15 um a finger, as at half this current, where 40 um and 20 um in two fingers left Kv 17 to 35% off its mean at the slow window top, gm/ID 9 at L = 1 um, 1.9 uA/um mid-window (tables/gmid_pmos_typ.tsv)
xr x vss vss rppd w=1u l=29.85u b=0  $ 7.7 kohm, sets Kv; the ring's master is two units, so the vtoi runs at twice its former current and the noise power of its own devices falls by half against the signal
xmbl x ibf vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u  $ 40 uA bleed keeps xm1 conducting at the window bottom, so gp stays in the pmos pair's range
xm2 dd gp vdd vdd sg13_lv_pmos w=60u l=1u ng=4 ad=11.4p as=15.9p pd=61.5u ps=92.1u
xmd dd dd sd vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u  $ gm/ID 8 at L = 1 um, 8.4 uA/um (tables/gmid_nmos_typ.tsv)
xrsd sd vss vss rppd w=2u l=5.5u b=0  $ 0.75 kohm, gm R near 1, halves the mirror's own noise in ictl for a 0.1 V drop that s can spare
xcgp gp vdd cap_cmim w=20u l=20u  $ 0.6 pF, dominant pole of the loop, tied to vdd for supply rejection

* current clamp
* Above the window xm1 runs out of headroom and the loop pulls gp down. xmo3 compares an eighth
* of the copied current with xmlim, and once it exceeds that, xmk lifts gp.
xmo3 d3 dd s3 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrs3 s3 vss vss rppd w=1u l=22u b=0  $ eight times xrsd for the eighth-size copy, so the clamp keeps its ratio
xmlim d3 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ 25 uA, so xm2 is held near 200 uA, above its 184 uA at the fast window top
xmk gp d3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output
xmo s dd so vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xrso so vss vss rppd w=2u l=5.5u b=0  $ matches xrsd
xmoff s ibf vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 10 uA, a copy of xmb0, with the bleed a 50 uA offset
xmcas ictl vcn s vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u  $ gm/ID 13 at L = 0.5 um, 4.9 uA/um (tables/gmid_nmos_typ.tsv), wide for a low saturation voltage

* wire loads
cw_gp gp vss 5f
cw_x x vss 4f
cw_dd dd vss 3f
cw_s s vss 3f
cw_d3 d3 vss 2f
cw_tn tn vss 2f
cw_tp tp vss 2f
cw_dn dn vss 2f
cw_dp dp vss 2f
cw_pb pb vss 2f
cw_vcn vcn vss 2f
cw_ibf ibf vss 2f
cw_sd sd vss 1f
cw_so so vss 1f
cw_s3 s3 vss 1f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_pll_enb pll_enb vss 2f
cw_cp_enb cp_enb vss 2f

.ends vtoi
