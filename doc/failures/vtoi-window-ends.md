# V-to-I offset at the window ends

With the first vtoi sizing, x sat 20 to 40 mV above vctrl at the bottom of the window at fast, and Kv there was 28% below its mean. At -40 C the nmos pair is off at 0.35 V, and the pmos pair could not lift gp above its own common source, while xm1 needed gp near 0.8 V to carry only 30 uA. The pmos pair was narrowed to 1 um with a 20 uA tail, and a 20 uA bleed from x keeps xm1 conducting at the window bottom. At the slow window top Kv rose instead, by 17 to 35% when xm1 was 20 or 40 um wide, so xm1 and xm2 are 30 um. A pmos cascode on xm2 whose gate followed x was also tried, and it made Kv fall by 30% at the top, so it was removed.
