# NMOS reference cascode out of saturation

At codes 10 and 40 the DN current ran 1.6 to 4% above UP at slow, while both currents were flat over the window. The NMOS mirror runs in weak inversion at low codes with its gate near 0.2 V. The reference cascode, whose drain was that gate node, was then left with about 60 mV at typical, so the reference mirror saw a different drain voltage from the output mirror. The reference cascode now drains into nref, and the mirror gate is taken from it through an NMOS follower (xnf, biased by one 0.75 uA unit). This keeps the reference cascode's drain 0.11 to 0.15 V above the mirror gate. The worst mismatch at slow fell from 5.0% to 1.5% in the DC sweep.
