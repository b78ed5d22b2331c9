# Ring rail above the source's headroom

The first ring (pmos 4 um and nmos 2 um, both at 0.26 um) ran with its rail at 0.9 to 1.08 V at typical, so the cascoded pmos source was in triode and the rail current no longer followed ictl. Between 40 and 160 uA of ictl the frequency rose only from 1.2 to 1.7 GHz. The pmos threshold is about 0.47 V at 0.26 um and its drive at 0.6 V is a seventh of the nmos's, so the rail has to sit near 0.8 V before the inverters draw the fed current. Widening both devices moved the rail by only 10 to 50 mV. The stage pmos is now 16 um at minimum length, which lowers the rail by about 0.05 V, and the master and rail source are 32 um wide with 0.1 V across xrb. At slow the rail then settles at 0.82 to 0.88 V across the window, which leaves the source about 0.26 V.
