.subckt bias vdd vss ref_clk pll_en vrail ivtoi icpref

* enable
xmpen enb pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static
xmnen enb pll_en vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static

* beta multiplier core
* xrcp sits over an n-well tied to vdd, so its parasitic capacitance goes to vdd, which gp follows,
* and does not pull gp toward vss.
xmpa pa gp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ two 1 uA units, long for matching, gm/ID 14 at L = 1 um, 0.60 uA/um (tables/gmid_pmos_typ.tsv)
xmpca gp vpc pa vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ cascode, gm/ID 17 at L = 0.5 um, 0.64 uA/um (tables/gmid_pmos_typ.tsv)
xrcp gp vpc vdd rppd w=0.5u l=290u b=0  $ 151 kohm, puts vpc about 0.33 V under gp
xmnca vpc vnc na vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ cascode, gm/ID 23 at L = 0.5 um, 0.71 uA/um (tables/gmid_nmos_typ.tsv)
xmna na gn ra vss sg13_lv_nmos w=64u l=1u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  $ k = 8 against xmnb, weak inversion, gm/ID 31 at L = 1 um, 0.031 uA/um (tables/gmid_nmos_typ.tsv)
xr1 ra vss vss rppd w=1u l=109u b=0  $ 28 kohm, 2.3 uA ptat core current at typ
xmpb pb gp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ matches xmpa
xmpcb vnc vpc pb vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ matches xmpca
xrcn vnc gn vss rppd w=0.5u l=200u b=0  $ 104 kohm, puts vnc about 0.23 V over gn
xmncb gn vnc nb vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ cascode, gm/ID 23 at L = 0.5 um, 0.71 uA/um (tables/gmid_nmos_typ.tsv)
xmnb nb gn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ unit of the k ratio, gm/ID 25 at L = 1 um, 0.26 uA/um (tables/gmid_nmos_typ.tsv)

* vgs over r
xmpc1 cd gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 uA of ptat current into the vgs device, gm/ID 14 at L = 1 um, 0.63 uA/um (tables/gmid_pmos_typ.tsv)
xmnc1 cd cg vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ wide, weak inversion, low and falling vgs, 0.225 V at L = 1 um, 0.19 uA/um (tables/gmid_nmos_typ.tsv)
xmnc2 gc cd cg vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ follower that forces vgs across xr2, gm/ID 24 at L = 0.5 um, 0.60 uA/um (tables/gmid_nmos_typ.tsv)
xr2 cg vss vss rppd w=0.5u l=139u b=0  $ 72 kohm, 2.9 uA ctat current at typ
xmpcd gc gc vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u  $ three units for the ctat current, gm/ID 16 at L = 1 um, 0.43 uA/um (tables/gmid_pmos_typ.tsv)
xccd cd vss cap_cmim w=18.26u l=18.26u  $ 0.5 pF, compensates the follower loop

* start-up
xms1 su enb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak pull-up, overridden by xms2 once the core runs
xms2 su vnc vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ wide, holds su near 20 mV in operation
xms3 gp su vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pulls gp to vss from the zero-current state
xms5 gc su vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pulls gc down with gp so the ctat diode need not slew
xms4 su enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds su low while disabled

* power-down
xmdgp gp pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch
xmdgn gn enb vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch
xmdpg pgsc pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch
xmdgc gc pll_en vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch
xmdint vint enb vrep vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ switch

* ivtoi output
* The output cascodes are kept small because their drain capacitance to the n-well carries supply
* ripple straight into the load. 1.5 fF moves 10 uA by about 0.02% at 20 MHz.
xmpo po gp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ four ptat units, gm/ID 14 at L = 1 um, 0.60 uA/um (tables/gmid_pmos_typ.tsv)
xmpoc po gc vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u  $ six ctat units, the ratio to xmpo sets a flat ivtoi, gm/ID 16 at L = 1 um, 0.41 uA/um (tables/gmid_pmos_typ.tsv)
xmnvo vpco gn vss vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u  $ three units from gn, gm/ID 25 at L = 1 um, 0.26 uA/um (tables/gmid_nmos_typ.tsv)
xmpvo vpco vpco vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak diode, vpco about 0.35 V
xmpco ivtoi vpco po vdd sg13_lv_pmos w=1.5u l=0.15u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ kept small, see the note above

* switched-capacitor bias lines
xmpgs gns gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one ptat unit, gm/ID 14 at L = 1 um, 0.63 uA/um (tables/gmid_pmos_typ.tsv)
xmpgs2 gns gc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one ctat unit, so gns carries a flat 2.2 uA, gm/ID 16 at L = 1 um, 0.43 uA/um (tables/gmid_pmos_typ.tsv)
xmngs gns gns vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ long, strong inversion to halve the pump sinks' supply sensitivity
xmnps gps gns vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA
xmpps gps gps vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode for the ota tail and replicas, gm/ID 14 at L = 1 um, 0.63 uA/um (tables/gmid_pmos_typ.tsv)
xmnpc vpcs gns vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA
xmppc vpcs vpcs vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak diode, vpcs about 0.43 V

* level shift
xmnfa vdd vrail fa vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ matches xmnfb, gm/ID 27 at L = 0.5 um, 0.32 uA/um (tables/gmid_nmos_typ.tsv)
xmnfas fa gns vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA
xmnfb vdd x fb vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ matches xmnfa
xmnfbs fb gns vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA

* replica ota
* vrail is sensed on a gate only. The switched capacitor must never see the ring rail.
* The tail is mirrored from the ptat core so that the weak-inversion pair's gm, and with it the
* loop's crossover, changes less from -40 to 125 C.
xmpot ot gp vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ about 0.9 uA ptat tail, sets the loop bandwidth with xcint, gm/ID 14 at L = 1 um, 0.60 uA/um (tables/gmid_pmos_typ.tsv)
xmppa la fa ot vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ weak inversion pair, gm/ID 25 at L = 1 um, 0.096 uA/um (tables/gmid_pmos_typ.tsv)
xmppb vint fb ot vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ weak inversion pair
xmnla la la vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long mirror load
xmnlb vint la vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long mirror load

* trim replica
* While pll_en is low, xmdint holds vint at vrep, which is near vss with the core off, so the trim
* device starts from off.
xmprep vrep gps vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA, gm/ID 14 at L = 1 um, 0.63 uA/um (tables/gmid_pmos_typ.tsv)
xmnrep vrep vrep vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ copy of xmntr
xmpvs vncs gps vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1.1 uA, gm/ID 14 at L = 1 um, 0.63 uA/um (tables/gmid_pmos_typ.tsv)
xmnvs vncs vncs vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak diode, vncs about 0.55 V

* pump unit current
xmnnom cn gns vss vss sg13_lv_nmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ 4.4 uA, about three quarters of icpref
xmntr cn vint vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long and narrow for a low trim gm
xmncs pgsc vncs cn vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ cascode, keeps the sinks' drains off the supply ripple, gm/ID 18 at L = 0.5 um, 1.7 uA/um (tables/gmid_nmos_typ.tsv)
xmpd pgsc pgsc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ four 1.5 uA units, gm/ID 12 at L = 1 um, 0.88 uA/um (tables/gmid_pmos_typ.tsv)
xmpsc sx pgsc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ matches xmpd
xmpcs x vpcs sx vdd sg13_lv_pmos w=1.5u l=0.15u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ matches xmpco2
xmpoi so pgsc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ matches xmpd
xmpco2 icpref vpcs so vdd sg13_lv_pmos w=1.5u l=0.15u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ kept small like xmpco

* switched capacitor
xmts1n x ph1 top vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small, to limit charge injection
xmts1p x ph1b top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, to limit charge injection
xmts2 top ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small, to limit charge injection
xcsc top vss cap_cmim w=11.01u l=11.01u  $ 182 fF, 6 uA at 0.8 V and 40 MHz

* non-overlapping phases
xi1 ckb ref_clk vdd vss sg13g2_inv_1
xi2 ck ckb vdd vss sg13g2_inv_1
xn1 n1 ckb ph2 vdd vss sg13g2_nor2_1
xi3 ph1b n1 vdd vss sg13g2_inv_1
xi4 ph1 ph1b vdd vss sg13g2_inv_1
xn2 n2 ck ph1 vdd vss sg13g2_nor2_1
xi5 n2b n2 vdd vss sg13g2_inv_1
xi6 ph2 n2b vdd vss sg13g2_inv_1

* filtering and decoupling
xcf x vss cap_cmim w=40.82u l=40.82u  $ 2.5 pF, holds the 40 MHz steps on x near 50 mV and puts its pole near 0.44 MHz, where xrz places the zero
* The integrator goes to vss, the trim device's source. Referenced to vrep, it would carry vrep's
* slow settling after start-up straight onto vint.
xcint vint cz cap_cmim w=76.6u l=76.6u  $ 8.8 pF integrator, crossover 0.37 MHz at fast and 0.16 MHz at slow
xrz cz vss vss rppd w=0.5u l=75u b=0  $ 39 kohm, zero at 0.46 MHz on the pole of x (fref x Csc / Cx), 56 deg margin at fast
xcp vint vss cap_cmim w=18.26u l=18.26u  $ 0.5 pF, shunts the 40 MHz ripple that xrz lets through, pole near 6 MHz
xcrep vrep vss cap_cmim w=36.51u l=36.51u  $ 2 pF, vrep settles in about 0.2 us
xcgps gps vdd cap_cmim w=25.82u l=25.82u  $ 1 pF, decoupling
xcvncs vncs vss cap_cmim w=25.82u l=25.82u  $ 1 pF, decoupling
xcpg pgsc vdd cap_cmim w=115.5u l=115.5u  $ 20 pF, holds pgsc to vdd at 20 MHz
xcgp gp vdd cap_cmim w=81.65u l=81.65u  $ 10 pF, holds gp to vdd at 20 MHz; at 20 pF the core's tail held ivtoi 0.1% off its final value until 9.65 us after pll_en at slow
xcgn gn vss cap_cmim w=36.51u l=36.51u  $ 2 pF, decoupling
xcgc gc vdd cap_cmim w=81.65u l=81.65u  $ 10 pF, matches xcgp
xcvpc vpc vdd cap_cmim w=25.82u l=25.82u  $ 1 pF, small so vpc settles with the core
xcvpcs vpcs vdd cap_cmim w=36.51u l=36.51u  $ 2 pF, decoupling
xcvpco vpco vdd cap_cmim w=25.82u l=25.82u  $ 1 pF, decoupling
xcvnc vnc vss cap_cmim w=18.26u l=18.26u  $ 0.5 pF, small so vnc settles with the core
xcgns gns vss cap_cmim w=81.65u l=81.65u  $ 10 pF, holds gns to vss at 20 MHz

* wire load
cw_enb enb vss 2f
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_pa pa vss 1f
cw_pb pb vss 1f
cw_na na vss 1f
cw_nb nb vss 1f
cw_ra ra vss 2f
cw_vnc vnc vss 2f
cw_vpc vpc vss 2f
cw_su su vss 1f
cw_cd cd vss 1f
cw_cg cg vss 1f
cw_gc gc vss 2f
cw_po po vss 1f
cw_ivtoi ivtoi vss 3f
cw_gns gns vss 2f
cw_vpcs vpcs vss 2f
cw_vpco vpco vss 2f
cw_ot ot vss 1f
cw_la la vss 1f
cw_fa fa vss 1f
cw_fb fb vss 1f
cw_vrep vrep vss 2f
cw_cn cn vss 1f
cw_vncs vncs vss 2f
cw_gps gps vss 2f
cw_vint vint vss 2f
cw_cz cz vss 2f
cw_pgsc pgsc vss 3f
cw_sx sx vss 1f
cw_x x vss 2f
cw_so so vss 1f
cw_icpref icpref vss 3f
cw_top top vss 2f
cw_ckb ckb vss 2f
cw_ck ck vss 2f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_ph1 ph1 vss 3f
cw_ph1b ph1b vss 3f
cw_ph2 ph2 vss 3f
cw_n2b n2b vss 2f
.ends
