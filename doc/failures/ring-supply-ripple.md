# Ring rail current following the supply

The supply bench read 5.88 ps peak-to-peak at slow against 5 ps, and the ring's rail current moved about 0.36% for 10 mV at 20 MHz. The figures below are from scratch runs on the schematic at slow (ss, 1.14 V, 125 C).

## Split of ictl by device

An AC run from vdd split ictl's ripple by giving every vdd and pll_en terminal of the vtoi and the ring its own zero-volt source and driving one at a time. The switched capacitor of the bias was replaced by its 137 kohm equivalent. The ring's stages were replaced by 2 kohm to 0.403 V, which puts the rail at its oscillating level (0.85 V and 223 uA at the window top, band 0, from a transient). At vctrl = 0.4387 V, the supply bench's point, ictl moved 0.275 uA per 10 mV, and at the window top 0.556 uA.

| Terminals driven | At 0.4387 V | At 0.79 V |
|---|---|---|
| xm1 alone | 6.13 uA | 6.48 uA |
| xm2 alone | 6.28 uA | 6.96 uA |
| xm1, xm2 and xcgp together | 0.134 uA | 0.262 uA |
| OTA loads and bias (xmlo, xmld, xmb3, xmbp, xmpt, xmlim, xmk) | 0.066 uA | 0.140 uA |
| ring master xmm1 and xmm2 | 0.158 uA | 0.338 uA |
| xcdm and xcict | 0.107 uA | 0.196 uA |

xm1 and xm2 cancel each other to within 2 to 4%, because the vtoi's loop corrects xm1's Early effect through gp and xm2 copies the correction. The largest single part at the window top came through the ring's side. ictl follows vdd through the master's gate and xcict, and the vtoi's output cascode xmcas had 89 mV across it (vcn at 0.99 V), so it sat in triode and turned that swing into current.

## Split of the jitter by block

A transient of the supply bench's chain, with the band and vctrl held at the bench's own result (band 0, 0.458 V), was repeated with one block at a time on a quiet copy of the supply. The bias on the quiet supply read 5.60 ps, the vtoi 4.77 ps, the buffer, prescaler and retime 4.77 ps, and the ring's master and rail source 2.38 ps, all against 5.61 ps. Quieting the rail source alone gave 63.9 ps and the master alone 64.8 ps, so the ring's part is the 5% by which two large and opposite responses fail to cancel. Lengthening the rail source and master to 2 um raised the figure from 5.64 to 5.78 ps, and cascodes of 1 um raised it to 6.43 ps. Moving the cascode gates onto a node filtered from ictl by 200 kohm and tied to vdd by 2 pF gave 6.07 ps, and by 8 pF 4.79 ps.

## Fix

The vtoi's cascode gate vcn is lowered from 0.99 to 0.84 V and xmcas widened to 32 um. At 0.77 V, ictl's ripple at the bench's point fell from 0.275 to 0.177 uA and the supply bench from 5.88 to 5.62 ps, but the output mirror then ran short of headroom at the fast window top and the vtoi bench read a Kv flatness of 21.8% there. xcict, from ictl to vdd, is raised from 0.94 to 7.5 pF, so the cascode gates follow the supply. In the held transient that took 5.64 ps to 4.76 ps (15 pF gave 4.31 ps). The capacitor makes a pole with the master's input, and an AC run of the current from ictl to the rail gives 5.5 deg of lag at 1 MHz against 2.2 deg before (15 pF gives 9.7 deg), which the loop model must carry. The supply bench at slow now reads 4.89 ps.

The rail current still moves more than the bias supply rejection row allows at the window top, because the master-to-rail ratio error remains. A regulated cascode on the rail source, whose amplifier holds as at am, would remove it. It has not been built, because the 0.3 V from vrail to vdd at slow leaves the amplifier no input range without a level shift.

In the CI run of commit ab7173b the supply bench read 3.246, 4.879 and 2.731 ps at typ, slow and fast (schematic), and the bias bench's rail-current ripple 0.453, 1.327 and 0.358%.
