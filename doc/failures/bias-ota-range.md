# Replica loop locked up above the rail

The first switched-capacitor loop used an NMOS-input OTA on vrail and x that steered a trim pair referenced to a fixed vref near 0.28 V. In the first transient x rose to 1.09 V and icpref stayed at 10.6 uA instead of 6 uA. The OTA output cannot fall below its tail node, about a threshold under vrail, so it could never reach the trim pair's input level, and once x overshot vrail its input device left saturation as well. The loop now shifts vrail and x down with matched NMOS followers into a PMOS-input OTA whose output range reaches vss, and the trim device is a degenerated NMOS whose integrating capacitor is referenced to a replica of it. The replica also sets the integrator's starting point, so the loop does not have to slew from zero after pll_en rises.
