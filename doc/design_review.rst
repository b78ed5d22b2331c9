Design review
=============

The plan was broken on paper before any circuit was drawn. Each finding below is a concrete failing case worked through the plan at its worst corner, with the fix that the architecture now carries and the test or run that covers it. A finding whose test belongs to a part not built yet stands in signoff/pending until that part lands. No limit was eased for any finding.

A second reading of the plan added R14 to R17. Each of those was first run as the shortest simulation that shows it, where the part exists, and its outcome is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - A pump current referenced to a resistor leaves the loop gain proportional to 1/(R x C). At the slow corner the 0.855 MHz centre falls to 0.69 MHz, and a table indexed by INT alone with 1.5 uA DAC steps takes it to about 0.62 MHz, under the 0.7 MHz limit. The fast corner rises to 1.07 MHz.
     - The pump's unit current comes from a switched cap_cmim charged to a replica of the ring rail at the reference rate, so the loop gain is a product of ratios. 7-bit DAC of 0.75 uA steps, table indexed by band, INT and the two top FRAC bits, centre 0.85 MHz.
     - Circuit: the bias bench prints the unit current. Bandwidth and phase margin over corners, ratios and bands come with the loop model, and the loop-gain product per corner with it (pending).
   * - R2
     - serious
     - In lock the clk_div edges land on the ref_clk edge, so a Gray count sampled on that edge reads k or k+1 at random. The count difference toggles, lock is never declared and clk_en never rises.
     - The Gray count is sampled on the falling edge of ref_clk, and a slip is a move of the count difference by two or more.
     - Logic bench around the model (pending with the lock detector).
   * - R3
     - serious
     - A three-step binary search over 32-cycle counts ends in the band whose vmid frequency lies on one side of the target, up to a whole band spacing away. Targets such as 890 MHz end in a band that cannot reach them.
     - After the binary steps the chosen band and its neighbour on the far side of the target are counted over 64 cycles and the nearer is kept with its count.
     - model.search_misses at every corner (pending with the band search and the model).
   * - R4
     - serious
     - An offset current carrying 70 to 90% of the ring current from a bias that moves 1% per 10 mV gives 14 to 18 ps peak-to-peak from a 10 mV, 20 MHz ripple. A stage starved only from the top also clips near vdd.
     - Bias output currents move under 0.05% per 10 mV at 20 MHz, with bias lines decoupled to vdd. The three inverters share one rail fed through a cascoded PMOS source.
     - Row bias_supply_rejection on the bias bench, and supply.period_jitter_pp_ps on the supply bench.
   * - R5
     - serious
     - The pump stays on during band search, so each trial band is counted with vctrl at the window edge and the search picks a band that cannot reach the target.
     - During a search cp_en is low, the PFD is held in reset, the pump steers to its dummy, and the C1 node and vctrl are forced to vmid.
     - Circuit: the filter's force switches and the PFD's cp_en reset exist. Count windows at vmid are checked by the logic bench and the model (pending).
   * - R6
     - serious
     - A degenerated NMOS V-to-I carries almost no current at the 0.35 V bottom of the window at slow and cold, so Kv collapses and the band's reach below vmid is a few percent.
     - An OTA forces vctrl across an rppd resistor, linear from 0.35 V.
     - Row vtoi_kv_flatness on the vtoi bench at every corner.
   * - R7
     - serious
     - A stopped reference holds DN on and vctrl falls to the floor within about 1.5 us while the lock detector, frozen on ref_clk, keeps locked high.
     - A watchdog on clk_div clears locked and sets lol after more than four clk_div edges without a reference edge.
     - Logic bench with the reference stopped for 20 us (pending with the watchdog).
   * - R8
     - moderate
     - Tripling a table code above 21 overflows a 6-bit DAC, and a wrapped code makes a 22% in-band hop at slow take 11 to 14 us.
     - 7-bit DAC, and the boosted code saturates at the top code.
     - Circuit: the pump's DAC has 7 bits. The saturating boost is a logic case (pending).
   * - R9
     - moderate
     - A ring starved only from the top gives about 33% duty at one node, so 45 to 55% cannot be met from one tap.
     - The common-rail ring is symmetric, and the buffer corrects any skew of its level shifter.
     - Rows ring_duty_low and ring_duty_high on the ring bench, every band.
   * - R10
     - moderate
     - A hop to a target beyond the top band moves band and ratio before cal_fail is known, so the previous frequency cannot be restored. A hop during a search is undefined.
     - INT, FRAC, band and pump code are kept at CTRL.hop and restored on cal_fail. A hop is refused while busy.
     - Logic bench (pending with the hop control).
   * - R11
     - moderate
     - At the fast corner the top band with vctrl at the pump's upper limit reaches about 1.8 GHz, above the divider's tested 1.25 GHz. A divider that drops edges reads slow and the loop latches at the rail.
     - The V-to-I clamps its current at the window top, so the top band stays below the divider's verified maximum.
     - Row ring_clamp on the ring bench, and the divider bench at 1.25 GHz for ratios 12 and 31.
   * - R12
     - moderate
     - A loop with 20% step overshoot takes an in-band hop from 975 to 1000 MHz to about 1005 MHz with the output running.
     - Upward hops ramp the ratio over 1 us.
     - Model hop sweep (pending with the hop control and the model).
   * - R13
     - moderate
     - A pole-to-zero ratio of 12 gives 58 deg in continuous time, but the PFD's sampling delay and about 2 ns of divider and retime delay cost about 4.4 deg.
     - Pole-to-zero ratio of 16 in the filter, phase margin read from the sampled loop.
     - The filter's values. The lock run's step response on transistors, and its comparison with the model once the model lands (pending).
   * - R14
     - serious
     - Locked at 985 MHz, the tile hops down to 945 MHz in the same band and will lower its voltage once the hop is reported done. The divider runs 1.7 MHz fast, and at 0.85 MHz bandwidth the phase error peaks near 0.26 reference cycle, so the edge-count difference never moves by two and locked never falls. If lock ends busy, busy falls with the output still near 985 MHz.
     - Each accepted hop clears locked and restarts the lock detector. busy stays high for at least 240 reference cycles (6 us) and until lock is reported again.
     - Not built yet: a logic-bench case of an in-band hop down, checking that busy stays high until the output has settled (pending with the hop control).
   * - R15
     - serious
     - A band searched at 25 C with vctrl near vmid drifts as the die warms to 125 C, because a beta multiplier's current rises with absolute temperature and the window allows only 0.25 V of correction either side.
     - The vtoi's offset current comes from a bias current made near zero temperature coefficient (a PTAT and a CTAT share), and the ring's own drift at fixed current partly cancels it.
     - Held on a scratch ring run at the typical process with an ideal 10 uA bias current: the vctrl holding 985 MHz in band 2 is 0.745 V at -40 C, 0.713 V at 25 C and 0.690 V at 125 C, inside the window. A bench row with the band searched at either extreme is not written yet (pending as temperature_hold).
   * - R16
     - serious
     - At 1.14 V the window top is 0.79 V, which leaves 0.35 V for a PMOS input pair's source-gate voltage and its tail. The pair loses its tail current over the top 0.1 V or more, worst at slow and -40 C, which removes range and band overlap.
     - Complementary NMOS and PMOS input pairs share the vtoi's OTA output.
     - Row vtoi_kv_flatness at every corner. Scratch runs at slow with -40 C and at fast with 125 C and 1.14 V gave a Kv spread of 6.4% and 3.0% against 15%.
   * - R17
     - serious
     - The bias charges a capacitor to a replica of the ring rail every ref_clk cycle. A 40 MHz ripple of 0.2% in the ring's current moves 985 MHz by 2 MHz peak, a -32 dBc spur, the whole limit, and a spur bench with only the PFD, pump and filter cannot see it.
     - The switched capacitor sits in the pump's branch of the bias, behind its own OTA and filter capacitor, and the vtoi's current is taken from the beta multiplier alone. The spur bench must include the bias clocked by ref_clk and add the 40 MHz modulation of the ring's current to the spur.
     - Not built yet: the spur bench (pending as spur_bench). The bias bench prints the 40 MHz ripple of the vtoi's current (bias.ref_ripple_ppm).
