# Bias core held off by its own cascode gates

The first core took the gates of its cascodes (vpc and vnc) from two extra branches mirrored from the core. A DC operating point at -40 C settled with the core near 1 nA and ivtoi at 0.4 nA, although the start-up branch was injecting. With gn near zero the vpc branch carried no current, so vpc sat near vdd and the PMOS cascodes blocked the current that the start-up device pulled from gp. The cascode gates now come from resistors in series with the core's own branches (vpc is gp less the drop on xrcp, vnc is gn plus the drop on xrcn), so they are biased whenever the core conducts and the core has no second zero-current state through them.
