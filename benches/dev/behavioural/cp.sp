* behavioural charge pump for the development loop, code x 0.75 uA scaled by icpref / 6 uA

.subckt cp vdd vss up upb dn dnb cp_en icpref i0 i1 i2 i3 i4 i5 i6 out pll_en
bcode code vss v='(v(i0, vss) > 0.6) + 2 * (v(i1, vss) > 0.6) + 4 * (v(i2, vss) > 0.6) + 8 * (v(i3, vss) > 0.6)
+ + 16 * (v(i4, vss) > 0.6) + 32 * (v(i5, vss) > 0.6) + 64 * (v(i6, vss) > 0.6)'
bpump vss out i='v(code, vss) * 0.75u * (i(vsense) / 6u) * (v(cp_en, vss) > 0.6) * ((v(up, vss) > 0.6) - (v(dn, vss) > 0.6))'
vsense icpref_sink vss 0
rmirror icpref icpref_sink 1
.ends cp
