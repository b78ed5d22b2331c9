# Feed noise not halved by the bias-line filter

The jitter at slow needs the feed's noise referred to vctrl to fall by more than 2 in amplitude between 0.1 and 1 MHz and between 1 and 10 MHz. The vtoi's bias-line filter was moved from 270 kHz to 30 kHz (170 kohm and 30 pF, bypassed from pll_en until cp_en rises). The model bench at slow (schematic, scratch run of this branch) then read the following, integrated from its noise_vctrl spectrum.

| Band | Committed slow file | After the filter |
|---|---|---|
| 0.1 to 1 MHz | 174 uV | 138 uV |
| 1 to 10 MHz | 281 uV | 294 uV |
| density at 0.1 MHz | 404 nV/rtHz | 252 nV/rtHz |
| density at 1 MHz | 110 nV/rtHz | 110 nV/rtHz |

The feed term fell from 21.08 to 19.71 ps and the total from 37.39 to 36.61 ps. A .noise run of the model bench's own feed deck at slow, listing every device, shows where the rest comes from.

| Device | Share at 0.1 MHz | Share at 3 MHz |
|---|---|---|
| xvtoi.xm1 and xm2 | 18.7% | 29.6% |
| xring.xmm1 and xmm2 | 10.4% | 16.1% |
| xring.xms1 to xms3 | 7.0% | 11.9% |
| xbias.xmpa | 5.5% | below 0.1% |
| xvtoi.xmbl, xmo, xmd and xmoff | 14.6% | 13.5% |
| xvtoi.xmpa and xmpb | 7.3% | 3.9% |

Above 1 MHz the noise is thermal and spread over the devices that carry the full feed current, so it falls only with more current per unit of noise, that is a lower R with the ring's capacitors scaled to keep the frequency, or heavier source degeneration, for which the output mirror has no headroom at the slow window top. Lengthening xm1 and xm2 to 2 um lowered the total by 5% at 0.1 MHz and 4.5% at 3 MHz, but the driver then ran out of headroom at the window top and the vtoi bench read a Kv flatness of 65% at slow, so it was left out. The master and rail source at 2 um were dropped for the supply jitter they cost (see the note on the ring's rail current).
