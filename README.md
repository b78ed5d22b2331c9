# poptile

poptile is a fractional-N ring PLL clock IP for the per-tile DVFS clocks of a many-core accelerator on IHP SG13G2. It multiplies a 40 MHz reference to any frequency from 0.55 to 1.0 GHz, drives the tile's 100 fF clock load, and is retuned while the tile runs. Its feedback divider is a true single-phase clock (TSPC) pulse-swallow divider: a TSPC 3/4 prescaler with reset and NOR mode control ahead of TSPC program and swallow counters, dividing by every integer from 12 to 31. A second-order MASH 1-1 in SystemVerilog moves the ratio every reference cycle.

This version holds the first closed loop: every analog block as a transistor subcircuit, the MASH in RTL, and a transistor lock run at 985 MHz. The start-up sequencer, band search, pump table, lock detector, hop control, register block, the loop model, the prescaler layout and the OpenROAD flow are not built yet, and stand in signoff/pending.

## Block diagram

```
                      MASH 1-1 (rtl/mash.sv, on clk_div)
                               | ratio_p, ratio_s
ref_clk --> pfd --> cp --> filter --vctrl--> vtoi --> ring --> buffer --+--> clk_out (100 fF)
             ^       ^                        ^        |                |
             |       +------ icpref --- bias -+        +-- vrail -> bias+--> prescaler --> counters
             |                                                          |                     |
             +-------------------- clk_div <----- retime <--------------+---------------------+
```

Each leaf is one subcircuit in circuits/, and the top subcircuit poptile (circuits/poptile.sp) only connects them. Ports and the nets between blocks are listed in doc/interfaces.md.

| Block | File | Design |
|---|---|---|
| bias | circuits/bias.sp | cascoded beta multiplier on rppd with start-up, and the pump's unit current from a switched cap_cmim charged to a replica of the ring rail at the reference rate |
| vtoi | circuits/vtoi.sp | complementary-input OTA forcing vctrl across rppd, plus a fixed offset current, clamped at the window top |
| ring | circuits/ring.sp | three inverters on one rail fed by a cascoded PMOS source, C/2C/4C cap_cmim bank per stage |
| buffer | circuits/buffer.sp | self-biased AC-coupled level shifter, glitch-free enable, 100 fF driver and two ungated branches |
| prescaler | circuits/prescaler.sp | TSPC 3/4 prescaler, two TSPC flip-flops with reset and two NOR mode gates |
| counters | circuits/counters.sp | TSPC program (P) and swallow (S) counters, P and S loaded at the end of count, N = 4P - S |
| retime | circuits/retime.sp | static master-slave flip-flop retiming the divider output on a delayed ring edge |
| pfd | circuits/pfd.sp | tri-state PFD of kit flip-flops with a gate-delay reset, held in reset while cp_en is low |
| cp | circuits/cp.sp | cascoded current-steering pump with an OTA-held dummy branch and a 7-bit DAC of 0.75 uA steps |
| filter | circuits/filter.sp | 9.4 kohm rppd with 80 pF and 5.3 pF cap_cmim, force switches to vmid |

## Results

Every figure below is from the schematic (no block is laid out yet), simulated by `signoff run signoff/poptile.toml` in a clean clone of commit 6e29d9f with ngspice 45 and the kit's corner models: typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). No figure comes from a model yet, and none from an extracted layout. Random jitter and phase noise are not estimated yet. Rows marked open stand in signoff/pending.

| Row | Limit | typ | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 0.55 GHz | 0.424 | 0.345 | 0.513 | ring | met |
| range_high | at least 1.0 GHz | 1.502 | 1.223 | 1.774 | ring | met |
| band_overlap | at least 15% | 53.8 | 31.8 | 66.1 | ring | met |
| division | 0 wrong counts | 0 | 0 | 0 | divider | met |
| division_cases | at least 60 cases | 60 | 60 | 60 | divider | met |
| supply_jitter | at most 5 ps pk-pk, slow | 4.40 | 10.36 | 3.42 | supply | open at slow |
| power | at most 50 mW, typ | 1.51 mW | | | lock | met |
| lock_typ | locked, typ | 1 | | | lock | met |
| lock_corners | locked at every corner | 1 | 0 | no operating point | lock | open |
| vtoi_kv_flatness | Kv within 15% of its mean | 6.4% | 8.3% | 10.6% | vtoi | met |
| ring_duty_low, ring_duty_high | 45 to 55% | 49.6 to 50.4 | 49.8 to 50.7 | 49.3 to 50.0 | ring | met |
| ring_clamp | at most 1.25 GHz | 1.63 | 1.30 | 1.94 | ring | open |
| bias_supply_rejection | at most 0.05% | 0.043 | 0.036 | 0.067 | bias | open at fast |
| pump_mismatch | at most 3% | 1.28 | 1.73 | 1.40 | pump | met |
| pump_leakage | at most 10 nA | 0.017 | 1.83 | 0.031 | pump | met |
| pfd_reset_low, pfd_reset_high | 150 to 300 ps | 207 | 265 | 172 | pump | met |
| retime_margin | at least 100 ps | 183 | 260 | 132 | divider | met |

The rows of the loop model (search_coverage, bandwidth, phase_margin, hop_in_band, jitter, model_agreement), of the spur bench (ref_spur), of the logic bench and of the OpenROAD flow have no bench yet and are open. The goal on total power waits for the flow's logic power.

The ring's gain (ring bench, schematic) runs from 894 MHz/V in band 0 to 367 MHz/V in band 7 at typical, 678 to 260 MHz/V at slow and 1059 to 469 MHz/V at fast. The tuning curves are in doc/plots/tuning.png.

## Lock run

The lock bench (tools/lock_bench) finds the band and vctrl that hold 985 MHz from short runs of the ring chain at the corner, sets the pump code for a 0.85 MHz loop bandwidth from the measured Kv, and runs the whole transistor deck of poptile with the MASH in d_cosim for 6 us: INT 24, FRAC 40960, the C1 and C2 voltages preset, and a 2 ns phase error on the reference. FRAC steps to 0.650 (42598) at 3 us. The loop counts as locked when, over the 40 reference cycles before the step and over the last 40, no cycle slips, every phase error lies within 2.5 VCO periods, and the residual phase error moves by less than 20 ps between consecutive 8-cycle means. The residual is the measured error less the phase error that the designed loop shows when driven by the run's own ratio sequence (doc/failures/lock-rule-quantization.md), and the bench also prints the worst step of the open-loop residual (open_loop_step_ps).

| Corner | Band | Pump code | vctrl | Locked | Settled | Worst 8-cycle step, before / end | open_loop_step_ps | Power | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | 31 | 0.721 V | 1 | 2.00 us | 15.9 / 9.2 ps | 36.2 ps | 1.51 mW | 77.1 |
| slow | 1 | 38 | 0.749 V | 0 | 2.03 us | 8.5 / 33.9 ps | 62.1 ps | 1.36 mW | 70.5 |
| fast | 3 | 27 | 0.656 V | no value | | | | | |

At fast the whole deck finds no operating point, so the lock run there ends with an error (doc/failures/lock-fast-operating-point.md).

The transient runs at one fiftieth of the ring period, trap, one thread. It takes 70 to 77 CPU minutes a corner, far over the 25 minutes a corner of the plan, so the lock bench sets the length of a whole CI run (about 90 minutes on 8 cores, against the 30 minutes aimed at). The CPU minutes in the table were taken while other simulations shared the machine. The two-run form that the specification allows for such runs is not built yet and is listed in signoff/pending. The phase error of the typical run is plotted in doc/plots/lock.png: the divider edge starts 2.2 ns late, and the error settles in about 2 us to a static offset near 250 ps. The offset follows from the pump's UP pulse reaching its switch later and shorter than DN, which the pump bench's waveforms show. After the FRAC step the 8-cycle mean rises by about 200 ps and returns within about 1.5 us.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the benches of signoff/poptile.toml at the typical, slow and fast corners and holds every figure to the limits of signoff/poptile.limits.toml, which is an unchanged copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | what CI runs: set-up, the unit tests of the measurement and sweep code, the MASH testbench in Icarus, and `signoff run` on each configuration in signoff/ |
| `make lock` | the transistor lock run at 985 MHz at one corner (`CORNER=typ` by default) |
| `make sim BENCH=ring CORNER=slow` | one bench at one corner |
| `make tables` | the gm/ID and inverter-delay tables in tables/, regenerated from ngspice |
| `make plots` | the tuning-curve and lock-transient plots in doc/plots/ |

Other tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (the MASH runs inside ngspice through d_cosim), g++ 12 and the IHP SG13G2 PDK under PDK_ROOT. tools/setup.sh installs what is missing from Debian's packages.


## Documents

| File | Contents |
|---|---|
| doc/interfaces.md | ports of every block and of the top, and the modulator's co-simulation |
| doc/design_review.rst | the findings of the design review, their fixes and the runs that cover them |
| doc/failures/ | one note per design failure met, with its cause and fix |
| tables/ | sizing tables, generated by tools/sweep |
| signoff/pending | every row and part not met or not built yet, with its reason |
