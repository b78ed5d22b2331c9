* poptile loop filter

.subckt filter vdd vss vctrl force_mid

* zero
xr vctrl c1 vss rppd w=2u l=72u b=0  $ 36 squares and two heads, 9.4 kohm at typical
xc1a c1 vss cap_cmim w=115.5u l=115.5u  $ four 20 pF plates make C1 = 80 pF
xc1b c1 vss cap_cmim w=115.5u l=115.5u
xc1c c1 vss cap_cmim w=115.5u l=115.5u
xc1d c1 vss cap_cmim w=115.5u l=115.5u

* shunt pole
xc2 vctrl vss cap_cmim w=59.4u l=59.4u  $ 5.3 pF, a sixteenth of C1

* mid-supply divider, off unless forced
xpdiv rtop force_midb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ its drop is small against the 20 kohm legs, 46 uA/um at vgs 1.2 V and vds 0.2 V (tables/gmid_pmos_typ.tsv, L = 0.26 um)
xrtop rtop vmid vss rppd w=0.5u l=38u b=0  $ 20 kohm legs draw 30 uA while forced and settle C1 in about a microsecond
xrbot vmid rbot vss rppd w=0.5u l=38u b=0
xndiv rbot force_mid vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ its drop is small against the 20 kohm legs, 167 uA/um at vgs 1.2 V and vds 0.2 V (tables/gmid_nmos_typ.tsv, L = 0.26 um)

xpinv force_midb force_mid vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static control, minimum drive
xninv force_midb force_mid vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* force switches
* Long transmission gates keep the leakage from vctrl and c1 far below the pump's 10 nA.
xnfc c1 force_mid vmid vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ a few kohm on, small against the divider
xpfc c1 force_midb vmid vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnfv vctrl force_mid vmid vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpfv vctrl force_midb vmid vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads
cw_c1 c1 vss 20f
cw_vmid vmid vss 5f
cw_force_midb force_midb vss 3f

.ends filter
