# Transition times from a coarse time step

With a 5 ps print step in the inverter deck, the fastest 10 to 90% transitions (about 17 ps at typ) came out up to 5% longer than in a rerun at 1 ps. The print step also caps the time step in ngspice, and the crossings are interpolated linearly between accepted points, so a step near a third of the edge is too coarse. At 2 ps every delay and transition agrees with the 1 ps run within 0.7%, and a corner takes about 17 s instead of 34 s, so the deck uses 2 ps. The ring decks use a fiftieth of the shortest expected period in each deck and agree with a five times finer step within 0.13%.
