Design review
=============

The plan was broken on paper before any circuit was drawn. Each finding below is a concrete failing case worked through the plan at its worst corner, with the fix that the architecture now carries and the test or run that covers it. A finding whose test belongs to a part not built yet stands in signoff/pending until that part lands. No limit was eased for any finding.

A second reading of the plan added R14 to R17. Each of those was first run as the shortest simulation that shows it, where the part exists, and its outcome is given in the last column. R18 to R27 come from a review of the first transistor loop, and R28 to R30 were found in the runs of the model bench and the noise measurement and were not given to a reviewer. R31 to R45 come from a review of the logic, the model and the two-run lock; R40 and R45 are taken with the spur bench, and the rest are covered here. R46 to R58 come from a review of the agreement fit, the pump and the ring feed, R54 to R58 from a second reviewer's reading of the changed plan; all are covered here. The figures named in the last column are those of the whole sign-off run recorded in the README unless another run is named.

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
     - Rows bandwidth_low, bandwidth_high and phase_margin on the model bench at every corner, every INT and FRAC in steps of 1/8 with the searched band, and the project row loop_gain_product (pump current x filter R x ring gain at 985 MHz within 10% of the table's design product). The table is centred at 0.9 MHz (R28).
   * - R2
     - serious
     - In lock the clk_div edges land on the ref_clk edge, so a Gray count sampled on that edge reads k or k+1 at random. The count difference toggles, lock is never declared and clk_en never rises.
     - The Gray count is sampled on the falling edge of ref_clk, and a slip is a move of the count difference by two or more.
     - Logic bench: cold starts at 985 MHz with dither on and off and at N = 25, FRAC 0, each locked within 10 us of release with no lol over 200 us, and a 0.44% offset that sets lol.
   * - R3
     - serious
     - A three-step binary search over 32-cycle counts ends in the band whose vmid frequency lies on one side of the target, up to a whole band spacing away. Targets such as 890 MHz end in a band that cannot reach them.
     - After the binary steps the chosen band and its neighbour on the far side of the target are counted over 64 cycles and the nearer is kept with its count.
     - Row search_coverage on the model bench at every corner, with targets 5 MHz below each band's vmid frequency and at each band's reach edges.
   * - R4
     - serious
     - An offset current carrying 70 to 90% of the ring current from a bias that moves 1% per 10 mV gives 14 to 18 ps peak-to-peak from a 10 mV, 20 MHz ripple. A stage starved only from the top also clips near vdd.
     - Bias output currents move under 0.05% per 10 mV at 20 MHz, with bias lines decoupled to vdd. The three inverters share one rail fed through a cascoded PMOS source.
     - Row bias_supply_rejection on the bias bench, and supply.period_jitter_pp_ps on the supply bench.
   * - R5
     - serious
     - The pump stays on during band search, so each trial band is counted with vctrl at the window edge and the search picks a band that cannot reach the target.
     - During a search cp_en is low, the PFD is held in reset, the pump steers to its dummy, and the C1 node and vctrl are forced to vmid.
     - Logic bench cross-band hop and searches from C1 at vdd and at 0 V. The model forces C1 and vctrl with the force time constant that the model bench measures.
   * - R6
     - serious
     - A degenerated NMOS V-to-I carries almost no current at the 0.35 V bottom of the window at slow and cold, so Kv collapses and the band's reach below vmid is a few percent.
     - An OTA forces vctrl across an rppd resistor, linear from 0.35 V.
     - Row vtoi_kv_flatness on the vtoi bench at every corner.
   * - R7
     - serious
     - A stopped reference holds DN on and vctrl falls to the floor within about 1.5 us while the lock detector, frozen on ref_clk, keeps locked high.
     - A watchdog on clk_div clears locked and sets lol after more than four clk_div edges without a reference edge.
     - Logic bench: reference stopped for 20 us and restarted, lol within 1 us, then relock. A planted fault that moves the watchdog behind a ref_clk synchroniser is caught by this case.
   * - R8
     - moderate
     - Tripling a table code above 21 overflows a 6-bit DAC, and a wrapped code makes a 22% in-band hop at slow take 11 to 14 us.
     - 7-bit DAC, and the boosted code saturates at the top code.
     - Logic bench: a high table code with a slipping hop, the boosted code held at 127.
   * - R9
     - moderate
     - A ring starved only from the top gives about 33% duty at one node, so 45 to 55% cannot be met from one tap.
     - The common-rail ring is symmetric, and the buffer corrects any skew of its level shifter.
     - Rows ring_duty_low and ring_duty_high on the ring bench, every band.
   * - R10
     - moderate
     - A hop to a target beyond the top band moves band and ratio before cal_fail is known, so the previous frequency cannot be restored. A hop during a search is undefined.
     - INT, FRAC, band and pump code are kept at CTRL.hop and restored on cal_fail. A hop is refused while busy.
     - Logic bench: a target that no band reaches, issued as a hop from lock, sets cal_fail and relocks at the old frequency.
   * - R11
     - moderate
     - At the fast corner the top band with vctrl at the pump's upper limit reaches about 1.8 GHz, above the divider's tested 1.25 GHz. A divider that drops edges reads slow and the loop latches at the rail.
     - The V-to-I clamps its current at the window top, so the top band stays below the divider's verified maximum.
     - Row ring_clamp on the ring bench, and the divider bench at 1.25 GHz for ratios 12 and 31.
   * - R12
     - moderate
     - A loop with 20% step overshoot takes an in-band hop from 975 to 1000 MHz to about 1005 MHz with the output running.
     - Upward hops ramp the ratio over 1 us.
     - Model bench: hop_peak_pct over every upward in-band hop, and the logic bench's in-band hop up.
   * - R13
     - moderate
     - A pole-to-zero ratio of 12 gives 58 deg in continuous time, but the PFD's sampling delay and about 2 ns of divider and retime delay cost about 4.4 deg.
     - Pole-to-zero ratio of 16 in the filter, phase margin read from the sampled loop.
     - Row phase_margin on the model bench, read from the sampled event-driven loop at every corner, and the model against the settling run on the FRAC step (model_agreement).
   * - R14
     - serious
     - Locked at 985 MHz, the tile hops down to 945 MHz in the same band and will lower its voltage once the hop is reported done. The divider runs 1.7 MHz fast, and at 0.85 MHz bandwidth the phase error peaks near 0.26 reference cycle, so the edge-count difference never moves by two and locked never falls. If lock ends busy, busy falls with the output still near 985 MHz.
     - Each accepted hop clears locked and restarts the lock detector. busy stays high for at least 240 reference cycles (6 us) and until lock is reported again.
     - Logic bench: in-band hops up and down with locked cleared and busy held until the loop has settled (241 reference cycles or more).
   * - R15
     - serious
     - A band searched at 25 C with vctrl near vmid drifts as the die warms to 125 C, because a beta multiplier's current rises with absolute temperature and the window allows only 0.25 V of correction either side.
     - The vtoi's offset current comes from a bias current made near zero temperature coefficient (a PTAT and a CTAT share), and the ring's own drift at fixed current partly cancels it.
     - Superseded by R24: the temperature bench searches the band at each temperature extreme and runs the loop at the other.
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
   * - R18
     - serious
     - The whole transistor lock run takes 70 to 77 CPU minutes a corner, so one CI run took about 90 minutes on 8 cores.
     - Two runs at each corner: a settling run with bias, PFD, pump and filter on transistors and a phase-domain oscillator and divider fitted in the same bench, and ten reference cycles of the whole deck started in lock. The whole run stays as make lock-full.
     - Rows lock_typ and lock_corners in the whole sign-off run of commit c8de8b7 (schematic): locked at typ, slow and fast, once both runs start the bias and pump from their running state (doc/failures/settle-bias-start.md) and the ten-cycle run is judged against the pump's measured current (doc/failures/ten-cycle-pump-current.md). The whole run locked at every corner at commit 4448d78 in 131 to 146 CPU minutes of whole deck (doc/results/lock-full.md). The bench takes 36 to 39 CPU minutes a corner on a loaded machine against the 15 aimed at (pending as lock_cpu), and its settling and ten-cycle runs keep ngspice's default reltol (pending as lock_tolerance).
   * - R19
     - serious
     - The lock decision subtracted a loop model built from typical values, so at slow it judged the model, and 8-cycle means move in perfect lock at FRAC 0.625.
     - Locked means no slip, every error within 2.5 VCO periods and four consecutive 16-cycle means spanning less than 20 ps before the step and at the end, with no model.
     - Unit tests in tests/test_measure.cpp: perfect lock passes, a drift of 1 ps a cycle of either sign fails, a slip fails, a short or garbled record fails.
   * - R20
     - serious
     - TSPC flop outputs float while the clock is low and the level shifter sits at its trip point, so the whole deck had no operating point at fast and would draw crowbar current with pll_en low.
     - A keeper on every TSPC flop output, active while the clock is low, and a level shifter whose input is held at vdd while pll_en is low.
     - Divider bench from its operating point at every corner. Standby bench: the whole deck's operating point with pll_en low and high at every corner, and the row standby_current, met at 46.8, 667 and 26.1 nA at typ, slow and fast in the whole sign-off run of commit 34a32fc (schematic) after the vtoi and the pump were given a power-down from pll_en. A clock stopped high or mid-rail is still undefined (pending as tspc_clock_high).
   * - R21
     - serious
     - Supply jitter 10.4 ps at slow, with the ring's rail source out of saturation.
     - The vtoi's cascode gate lowered from 0.99 to 0.84 V and its output cascode widened, and 7.5 pF from ictl to vdd, so the master's gate follows the supply (R50). Headroom alone did not help.
     - Row supply_jitter at slow, 4.879 ps against 5 ps, and supply_jitter_every_corner 3.246, 4.879 and 2.731 ps at typ, slow and fast, in the CI run of commit ab7173b (schematic); 3.362 ps at the fast, hot, low-supply crossing (doc/results/crossings.md). The bias bench's ripple row, now read on the ring's rail current, misses (pending as bias_supply_rejection).
   * - R22
     - moderate
     - The clamp cannot hold the fastest band under the divider's tested 1.25 GHz at every corner.
     - The divider is shown correct at each corner up to that corner's clamped ring maximum plus 5%, measured in the same bench, and the logic recovers a runaway.
     - Project row division_reach on the divider bench at every corner, which replaces ring_clamp: every ratio from 12 to 31 counted right at 1.636, 1.341 and 1.903 GHz at typ, slow and fast in the CI run of commit ab7173b (schematic, doc/failures/ring-clamp-spread.md). Logic bench: a divider that drops edges sets lol and the band is searched again.
   * - R23
     - moderate
     - UP and DN reach their switches through unequal stages, giving a static phase offset near 250 ps.
     - UP and DN pass the same three stages to every switch gate, each ending in an inverter sized for its gate (R48).
     - Project row static_phase_offset on the lock bench, -0.5, -1.6 and 16.5 ps at typ, slow and fast in the CI run of commit ab7173b (schematic), against 256, 155 and 302 ps before; the pump bench's switch-gate rows (R49).
   * - R24
     - moderate
     - vctrl for a fixed frequency drifts with temperature, so a band searched hot can need a vctrl past the window when the die cools.
     - The band choice is held by the window with margin; the drift was measured before any trim and no trim was needed.
     - Row temperature_hold on the temperature bench at slow and fast, now with 550 MHz searched at -40 C and run at 125 C: 90.3 and 91.8 mV in the CI run of commit 33adcec (schematic), and at the other supplies in doc/results/crossings.md.
   * - R25
     - serious
     - A legal downward in-band hop of 21 to 24% moves the count by two and would take the cross-band path.
     - While busy after an in-band hop a count move only raises the pump; lol and auto_relock act only on the watchdog or a 12 us time-out.
     - Logic bench case down_hop_25pct_slow, which misses: no band at slow spans the 1.333 that a 25% hop needs (at most 1.331), so the case stays as a listed miss in signoff/pending.
   * - R26
     - serious
     - The force network settled 85 pF with a time constant near 1 us, and counting started at once.
     - 3 kohm rppd legs switched at the rails straight onto C1, a force time constant of about 0.1 to 0.2 us, current drawn only while forced; the model takes the measured time constant.
     - Row force_settle on the filter bench at every corner, and the logic bench's searches from C1 at vdd and at 0 V.
   * - R27
     - serious
     - The lock bench recomputed the pump code from the measured Kv at each corner, undoing R1.
     - The lock bench and the model take the code from the logic's table, generated once from the typical parameter file.
     - The lock bench prints the table's code it used. Row loop_gain_product at every corner.
   * - R28
     - serious
     - With the first filter (9.4 kohm, 80 pF, 5.3 pF) the longest in-band hop at slow settled in 6.7 to 6.9 us against 6 us, and the least bandwidth at slow was 0.69 to 0.71 MHz against 0.7 MHz. A faster loop did not help, because the last 100 ppm settle on the pole next to the filter zero (doc/failures/hop-settle-zero.md).
     - C1 and C2 cut to 56 pF and 3.7 pF, which moves the zero to 0.30 MHz, and the pump table centred at 0.9 MHz.
     - Rows hop_in_band, bandwidth_low and phase_margin on the model bench at every corner.
   * - R29
     - serious
     - The noise of the ring's current feed, referred to vctrl, was about 210 nV/rtHz at 1 MHz, which gave an estimated 43.9 ps rms at slow against 35 ps (doc/failures/jitter-feed-noise.md).
     - A 10 kohm and 30 pF low-pass on the vtoi's bias line and a degenerated output mirror, then the ring's master made two units so that the vtoi runs at twice its current (about 110 nV/rtHz at 1 MHz at slow).
     - Row jitter on the model bench at slow, met at 33.3 ps (schematic at commit 9bac217, estimated from device noise).
   * - R30
     - moderate
     - The ring's current is 12 to 19% high 2 us after pll_en, when the first plan started the search (doc/failures/feed-start-up.md).
     - The sequencer waits 420 reference cycles (10.5 us) for the bias, a quarter more than the bias bench's start-up at slow (R57).
     - Project row bias_start_up on the bias bench from pll_en: ivtoi and icpref within 0.1% after 6.9, 8.4 and 7.15 us at typ, slow and fast in the CI run of commit ab7173b (schematic).
   * - R31
     - serious
     - A target that no band reaches passed the search (any count within 20% of the target's was accepted), and a loop pinned up to 1.5% off read locked, since lock asked only for a count move under two in 128 cycles.
     - At start-up every band is counted at two calibration levels, vdd/6 either side of vmid, and the reaches are stored (R43). A band is kept only if its stored reach holds the target, else the nearest band whose reach does; a hop whose target no band holds sets cal_fail and leaves the loop where it runs. Lock also needs vctrl inside the window, watched by a new comparator on vctrl (circuits/window.sp) through a synchroniser (R44). Relock searches are bounded at two, then the fallback.
     - Logic bench cases cal_fail_880_narrowed, cal_fail_1ghz_slow, cold_start_unreachable, pinned_0p2pct and pinned_0p05pct, met in the CI run of commit 509a9e7. With the comparator's output held low in the logic, both pinned cases read locked (scratch run).
   * - R32
     - serious
     - With auto_relock off, a hop that never locks held busy for ever.
     - A busy time-out (480 cycles) takes the fallback path whatever auto_relock says: INT, FRAC, band and pump code restored, cal_fail and lol set, relocked with the output gated.
     - Logic bench case hop_time_out_falls_back (the ring slowed 3% after calibration, a hop to the band's top code): gated 12.0 us after the hop, relocked at the old frequency, met in the CI run of commit 509a9e7.
   * - R33
     - serious
     - A CTRL write dropping band_override moved the running band with the output enabled.
     - While enabled, BAND with band_override set, ICP with icp_override set and CTRL with either override bit changed are refused with bad_code.
     - Logic bench case band_writes_while_locked, searched and with band_override: every register, the band, the pump code and the output unchanged, met in the CI run of commit 509a9e7.
   * - R34
     - serious
     - The logic took a hop in band only within 8.2% of the band's vmid frequency, and hop_in_band was read only on those hops.
     - A hop is taken in band whenever the running band's stored reach holds the target. The pump is tripled for the first 1 us of an in-band hop, so that C1 follows the ramp across a whole band (at slow the whole-band hop took 5.8 us without, 5.1 us with, on the committed slow file of commit d388514). After a search the loop is released from the calibration level nearest the target.
     - Row hop_in_band on the model bench over the six hops between every band's lowest, middle and highest codes (vctrl at least 30 mV inside the window and inside the stored reach) at every corner: 4.40, 5.15 and 4.03 us at typ, slow and fast in the CI run of commit 509a9e7 (model), codes on a 2.5 MHz grid; codes within a few thousandths of an integer ratio are left out (pending as hop_off_grid_codes). Logic bench cases longest_in_band_hop_slow_up and _down.
   * - R35
     - serious
     - The logic bench compared ICP and BAND with the signals they are read from, and stopped a case at its first miss.
     - The expected pump code is read from the generated table for the band and ratio in use, registers are compared with a snapshot before a refused write, frequencies come from the model, and every case runs to its end.
     - tests/faults/pump_table_registers.patch (the table indexed by the INT and FRAC registers), applied to a copy, misses 7 checks, 3 of them its own (doc/results/logic-faults.md).
   * - R36
     - serious
     - model_agreement passed a model with C2 doubled (about 10 deg less phase margin), a pump 20% strong and a 20% UP/DN imbalance, because it compares each record with its own final value.
     - The lock bench fits a third-order type-II loop in unity-gain frequency and phase margin to the settling run's and the model's per-cycle response to the FRAC step, with the modulator's pattern taken out, and compares the static offsets. The model's pump takes its charge from a sweep at the lock's band, code and vctrl with the bias settled, lags from -3 to 3 ns and 62.5 ps apart near zero, where the charge jumps (doc/results/model-fit.md, doc/failures/model-pump-kink.md).
     - Project rows model_bandwidth_agreement, model_phase_margin_agreement and model_offset_agreement on the lock bench at every corner. In the CI run of commit 988cc84 they read 1.59, 3.30 and 4.62%, 0.30, 0.90 and 1.37 deg, 7.9, 12.0 and 15.8 ps at typ, slow and fast. The C2-doubled patch (tests/faults/model_c2_double.patch) read 8.13 deg at slow on the slow record of that run, measured again, and failed its row.
   * - R37
     - moderate
     - The committed slow file's noise point was not the logic's, and the jitter loop left out the pump's rail scaling.
     - Every loop of the model takes one pump gain, the mean slope of the swept charge over the lags the dithered modulator occupies. The committed files and the pump table were regenerated. The model bench compares its fresh typical file with the committed one.
     - Project row parameter_drift at typical (at most 1%). A unit test holds the sampled and the jitter loop's unity-gain frequencies within 1% of the event-driven loop's measured one (1.0062 and 1.0035).
   * - R38
     - serious
     - The jitter figure treated the pump as linear and left out folding by its offset and bend.
     - The quantization part of the jitter row comes from the event-driven loop at 985 MHz with dither on and no device noise, 1 ms of reference cycles, averaged spectra, 10 kHz to 20 MHz; the linear term is printed beside it.
     - Row jitter at slow: 32.35 ps against 35 ps in the CI run of commit ab7173b, with the event-driven quantization term 22.99 ps and the linear one 22.22 ps beside it (model, estimated from simulated sensitivities and device noise). It read 37.72 ps in the CI run of commit 7eff23f before the pump was made linear (doc/failures/jitter-event-driven.md).
   * - R39
     - serious
     - The pump's DN reference loop had 10 to 13 deg of phase margin, and no bench saw the pump settle after a code step.
     - A fixed 24 uA sink under the DN reference follower, 3 uA floors on the cascode bias diodes, a 3 kohm kit resistor in series with the reference capacitor, and the units of a DAC bit that is off steered to vdd so that they stay saturated (doc/failures/cp-held-current-wander.md, doc/failures/cp-code-step-settling.md).
     - Project rows pump_loop_margin (least of codes 8, 28 and 127), pump_settle_up and pump_settle_down on the pump bench: 57.2, 61.2 and 52.2 deg; 170, 170 and 155 ns; 160, 190 and 145 ns at typ, slow and fast in the CI run of commit ab7173b (schematic).
   * - R41
     - serious
     - CI took 294 CPU minutes on an idle machine and ran signoff with 8 jobs whatever the machine.
     - signoff's job count comes from nproc and `.ci/run` prints its CPU minutes. The ring, bias, supply, temperature, divider and prescaler benches were trimmed. The lock bench measures only the searched band for its model and steps FRAC at 4 us, the model bench measures noise at slow only, reads short tuning runs and starts its pump sweep from a settled bias. The filter fault reruns the filter bench (R52), the settling run's breakpoint comb is thinned to a 70 ps core and sparser flanks, the whole deck's runs use KLU, and each source is compiled once (doc/failures/ci-cpu-budget.md).
     - The CPU minutes printed by `.ci/run`, given in the README with each bench's minutes at each corner: 162.4 in the CI run of commit 509a9e7, where the runs of commits d388514 (two), 988cc84, ede7ba2, 7eff23f and de8c8ae printed 186.9 and 192.6, 159.0, 183.5, 189.4 and 244.6.
   * - R42
     - serious
     - A count against a free-running divider reads the floor or the ceiling of 64 f / f_target, a 1.56% step.
     - div_en holds the divider for every count and releases it on a reference edge, and the modulator is cleared while it is held, so a count reads floor(W f / f_ratio) to within the first prescaler cycle.
     - Logic bench cases startup_reaches_typ and _slow: every stored count within one of floor(128 f / (12 fref)) on the model's tuning curve. search_coverage at every corner with targets at each band's reach and code ends: 0 misses at every corner in the CI run of commit 509a9e7 (model).
   * - R43
     - moderate
     - Counting each search's band at both window ends would have added about 5 us to a cross-band hop.
     - The 16 reach counts are made once at start-up (about 61 us, 128 cycles each at ratio 12, 3.75 MHz a count) and stored.
     - Row hop_cross_band at every corner: 10.4, 11.5 and 10.0 us at typ, slow and fast in the CI run of commit 509a9e7 (model).
   * - R44
     - moderate
     - A phase-window lock detector cannot see a loop pinned 0.05% off between its wraps.
     - A window comparator on vctrl with its thresholds at the window edges, 7/24 and 17/24 of vdd, whose output restarts the lock detector and, after eight cycles in lock, clears locked.
     - Logic bench cases pinned_0p2pct and pinned_0p05pct; the comparator's own bench and rows at every corner: window_threshold 2.75, 20.5 and 21.0 mV (at most 25), window_delay 32.4, 37.9 and 21.7 ns (at most 100), window_offset at most 5.63 mV over ten mismatch samples at typ (at most 10), in the CI run of commit 509a9e7 (schematic).
   * - R46
     - serious
     - The agreement rows read the pump's large-signal slope, so a model with a DC pump passed them while its small-signal crossing lay 18% below.
     - The pump made linear (R48), and the model's FRAC-step fit held against its own sampled loop at the same band and code.
     - Project row model_small_signal_agreement on the lock bench, 1.11, 1.38 and 2.07% at typ, slow and fast in the CI run of commit 33adcec (model, no transistor run), the sampled loop's ring gain taken over the step (doc/failures/model-small-signal-kink.md).
   * - R47
     - moderate
     - The fitted figures moved with where the FRAC step fell in the modulator's pattern by more than the rows' limits.
     - The model runs the step at each of the 16 placements and the lock bench prints the spread of each fitted figure; the comparison with the settling run stays at its own placement.
     - Project rows model_fit_spread_bandwidth, _phase_margin and _offset: 1.64, 2.5 and 1.45%; 1.4, 1.06 and 1.61 deg; 5.8, 6.6 and 4.3 ps at typ, slow and fast in the CI run of commit ab7173b (model).
   * - R48
     - serious
     - The pump's UP switch never completed its swing at zero lag, which gave the 150 to 294 ps static offset, the slow pump's gain of 1.24 times its DC current and folded quantization noise.
     - UP and DN through the same three stages, each ending in an inverter sized for its switch gate, the switches kept at the width code 127 needs (doc/failures/cp-up-switch-swing.md). The model bench's pump sweep converges near zero lag first (doc/failures/model-pump-charge.md).
     - Project rows pump_zero_lag_charge and pump_slope on the pump bench: 0.082, 0.325 and -0.454 fC; 4.87, 5.18 and 0.81% at typ, slow and fast; static_phase_offset (R23); the event-driven quantization term at slow 22.99 ps against 30.16 before; all in the CI run of commit ab7173b.
   * - R49
     - moderate
     - pfd_reset_low and pfd_reset_high read the PFD's output with an ideal icpref and could not see R48.
     - The pump bench, with icpref from the bias, reads the pulse width and swing at the four switch gates, and pump_mismatch runs with 30 mismatch samples on a deck of its own.
     - Project rows pump_gate_swing and pump_gate_hold, 102.7, 102.6 and 102.8%; 175, 225 and 140 ps, all at typ, slow and fast, and pump_mismatch at most 2.45% over 30 mismatch samples at typ, where the kit gives its mismatch models, in the CI run of commit ab7173b (schematic, doc/failures/cp-mirror-mismatch.md).
   * - R50
     - serious
     - Two thirds of the ring's rail-current ripple at slow arrived with the current into the master, and the bias bench's vtoi was not loaded by the ring.
     - ictl's ripple split by device in an AC run from vdd; the vtoi's cascode gate lowered and 7.5 pF from ictl to vdd (doc/failures/ring-supply-ripple.md). The bias bench loads the vtoi with the ring at the window top and reads the rail current.
     - supply_jitter (R21). bias_supply_rejection on the ring's rail current reads 0.453, 1.327 and 0.358% against 0.05% and stays pending, because the master-to-rail ratio error remains.
   * - R51
     - serious
     - The ring feed's noise (20.5 of 37.7 ps at slow) lay below the loop bandwidth.
     - The bias-line filter moved to 30 kHz (170 kohm, 30 pF), with a switch that bypasses its resistor from pll_en until cp_en rises (doc/failures/feed-noise-bands.md).
     - Row jitter at slow, 32.35 ps against 35 ps in the CI run of commit ab7173b (model, estimated from simulated sensitivities and device noise): feed 21.49 ps, quantization 22.99, ring 6.87. The feed term stays near 21 ps, above the 12 ps the review asked, because its noise above 1 MHz is thermal in the devices that carry the feed current.
   * - R52
     - moderate
     - The circuit fault filter_resistor_half was caught only by parameter_drift.
     - The filter bench fits R and C1 and prints the loop zero against the design as the project row filter_zero, which the fault names. The second circuit fault, a minimum pull-down in the UP switch's final inverter, names the jitter row at slow.
     - signoff run in the CI run of commit ab7173b: both faults caught, the filter fault by filter_zero and the pump fault by jitter (35.31 ps in a model bench run of the patched copy, a thin catch, because the slip also raises the loop gain).
   * - R53
     - serious
     - CI would not land on a two-core machine once the remaining parts are in it.
     - The lock bench's ten-cycle run starts from the probe's operating point, its pull-in window is on a 400 ps grid, the ring bench's clamp run is gone, and the faults are aimed at single-corner rows.
     - `.ci/run` printed 155.9 CPU minutes in the CI run of commit ab7173b, with each bench's minutes in the README; the lock and divider benches are still over their budgets (pending as lock_cpu and divider_cpu).
   * - R54
     - serious
     - A linear pump on a table designed at typical alone fails bandwidth_low at slow.
     - The pump table is designed from the typical, slow and fast files, each entry putting the geometric mean of the three corners' loop gains on the design product; the fast file is committed beside the other two.
     - bandwidth_low 0.896, 0.819 and 0.881 MHz, loop_gain_product 0.02, 8.21 and 7.57%, hop_in_band 4.28, 5.00 and 4.08 us at typ, slow and fast in the CI run of commit ab7173b (model).
   * - R55
     - serious
     - The plan's CPU budgets summed past 180 and sat below what the parts cost.
     - Budgets from measured floors, the model-moving fault at the jitter row, the filter fault at a filter bench row.
     - As R53.
   * - R56
     - serious
     - The vtoi's mirror gates were already referred to vdd, and a filtered ictl would put a pole in the loop that no row saw.
     - The AC split of R50 found the ring's side and the triode output cascode; the cascode was given headroom, and the pole of xcict with the master's input is measured by a vctrl step through the chain and enters the sampled loop and the jitter loop.
     - Project row feed_phase on the model bench, 5.01, 6.90 and 3.89 deg at typ, slow and fast in the CI run of commit ab7173b (model). The event-driven loop and the settling run's oscillator do not carry the pole yet (pending as feed_pole_settling).
   * - R57
     - moderate
     - A 30 kHz bias-line filter released at the end of the bias wait would hold the ring off its frequency through the reach counts.
     - The bypass stays closed from pll_en until cp_en rises, and the sequencer waits 10.5 us, from the bias bench's start-up.
     - As R30, and project row bias_bypass_step, 0.026, 0.020 and 0.039% at typ, slow and fast in the CI run of commit ab7173b. A residue left in the modulator could carry the calibration's ratio to 11 once the wait grew; that was repaired in the logic (doc/failures/logic-calibration-ratio.md).
   * - R58
     - moderate
     - Switches sized for the lock current would starve code 127 at the slow window top.
     - The switches keep their width and get a final inverter sized for their gates.
     - pump_mismatch at codes 10, 40 and 127 at both window ends with 30 samples (R49).
   * - R59
     - serious
     - With fast devices at 125 C band 7 starts above 550 MHz, so 550 to 580 MHz lies in no stored reach.
     - The vtoi's offset current is cut from 64 to 50 uA (doc/failures/ring-band-bottom-hot.md).
     - make crossing-range, and temperature_hold at 550 MHz.
