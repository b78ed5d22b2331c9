# In-band hops at slow settle on the filter zero

## Symptom

With the first filter (9.4 kohm, 80 pF, 5.3 pF) and the pump table designed for 0.85 MHz at typical, the loop model on the slow parameter file settles its longest in-band hop within 100 ppm in 6.7 to 6.9 us, against the specification's 6 us, and its longest hop with a new search in 13.3 us, against the 12 us stretch row. Even a 5 MHz hop took 4.6 us at slow. A table designed for a higher unity-gain frequency made it worse: 6.93 us at 0.92 MHz and 7.05 us at 1.0 MHz (model_evaluate on the typical, slow and fast parameter files with the pump-rail lines as keys, scratch runs).

## Cause

The last part of a hop settles on the closed-loop pole that sits next to the filter zero, whose time constant is R x C1 (0.75 us at typical, about 0.93 us at slow with wcs passives). The residue of that pole shrinks as the unity-gain frequency rises above the zero, but its time constant does not, so a faster loop gains little and loses phase margin to the shunt pole. The slow corner also has the lowest loop gain of the three, so its residue is the largest.

## Fix

C1 and C2 are cut to 0.7 of their first values (56 pF and 3.7 pF, pole-to-zero ratio still 16), which moves the zero to 0.30 MHz at typical, and the pump table is designed for 0.9 MHz rather than 0.85 MHz, because the slow corner's loop gain sits about 17% under the typical table's. In the same scratch runs (filter capacitors scaled in the parameter files, table regenerated) the slow corner gave 0.742 to 0.942 MHz, at least 60.5 deg, 4.68 us for the longest in-band hop and 11.1 us for the longest hop with a search, and typical and fast stayed within 0.88 to 0.97 MHz with at least 58 deg. The quantization share of the jitter at slow rises by about 2 ps (linear loop with the table's current, scratch estimate), since the shunt pole moves up with the zero. The figures of record are the model bench's, after the parameter files were measured again on the changed filter.
