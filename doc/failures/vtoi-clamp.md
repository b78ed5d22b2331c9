# V-to-I clamp that never engaged

The first clamp compared a quarter of the copied current against a sink from ibias and drove an nmos follower from vdd into gp. The comparison node had to rise to gp plus a threshold, about 1.05 V, before the follower conducted, and it reached only 0.57 V. The current above the window was then limited only by xm1 leaving saturation, 1.24 times the window-top current at typical. The clamp now mirrors a quarter of the copied current into xmo3 against a pmos source, and a pmos (xmk) lifts gp once the comparison node falls a threshold below vdd, which it does with xmo3 still saturated.
