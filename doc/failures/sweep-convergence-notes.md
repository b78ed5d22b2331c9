# Convergence notes in the sweep decks

The first PMOS gm/ID deck ran with gmin=1e-15, abstol=1e-16 and reltol=1e-5, and ngspice printed dozens of gmin and source stepping notes on stderr, with some stepping attempts failing before a transient operating point rescued the point. Each option alone converged cleanly, and only the combination with abstol below 1e-15 stalled. The currents with abstol=1e-15 and reltol=1e-6 match the stalled run to every printed digit at the points compared, so the deck now uses those values. The first inverter deck also needed dynamic gmin stepping for its operating point, because 216 inverters in chains started from a flat guess. A .nodeset on every chain node now gives Newton the settled levels, and the operating point converges directly. Any line on stderr still stops the sweep.
