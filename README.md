# bohphaseloop

bohphaseloop is a phase-programmable integer-N charge-pump PLL hard macro on SKY130. A 6-bit phase word sets the phase of a 255 MHz LO in 5.625 degree steps. It is one channel of a beam-steering LO: a 320 MHz clock drives a 6-bit counter, and a retimed comparator fires the 5 MHz reference at the count chosen by the word. The PLL multiplies that reference by M = 51.

One count of reference delay moves the output by 51/64 of a cycle, so the output position is 51 L_in mod 64. Because 51 is odd, every position is reachable. The phase control maps the wanted position L_out through L_in = 59 L_out mod 64, since 59 is the inverse of 51 modulo 64. The odd-modulus mapping comes from "A 10 bits three channels 0.35 um SiGe phase shifter" (Coviello, Avitabile, Piccinni, Margiotta), section II.

```
 clk320 ──► phase_control ──ref──► pfd ──up,dn──► charge_pump ──► loop_filter ──vctrl──┐
 word, load ─┘  (logic)             ▲              ▲     ▲ trim[3:0]                     ▼
                                   fb          iref│     │ibuf                          vco ──► out (255 MHz)
                        feedback_divider ◄─────────┼─────┼───────────────────────────────┘
                             (logic, ÷51)          └─vco │      bias ──► ibuf, imin, ena
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | circuits/bias.spice | beta multiplier on res_high_po with start-up, ibuf and imin outputs, power-on timer that holds ena low until the bias and the filter precharge have settled |
| vco | circuits/vco.spice | source-degenerated V-to-I with a current ceiling and the pump reference mirror (a fixed share of the V-to-I current plus a copy of imin) in the leaf cell vco_vtoi, five current-starved stages and a squaring buffer in vco_ring |
| pfd | circuits/pfd.spice, layout/core.tcl | tri-state PFD with reset delay and complementary outputs, drawn with its UP and DN halves mirrored about the reset logic |
| charge_pump | circuits/charge_pump.spice, layout/core.tcl | cascoded current-steering pump, unity-gain buffer on the dummy branch, 4-bit DN trim DAC (92% to 107% in 1% steps), DN steering pair at L = 2 um so that its threshold mismatch stays small where it saturates at -40 C; both mirrors drawn as common-centroid arrays of 4% units with dummies at the ends |
| loop_filter | circuits/loop_filter.spice | 17.6 kOhm and 49 pF in series, 2.7 pF across, switched precharge divider to 0.45 vdda |
| phaseloop | circuits/phaseloop.spice | analog top level, not a listed cell |
| phase_control | rtl/phase_control.sv, phase_counter.sv, phase_channel.sv | shared 6-bit counter, word register loaded at wrap, L_in = 59 L_out mod 64, compare registered one count ahead, ref = clk320 through the kit's clock gate sky130_fd_sc_hd__dlclkp_1 |
| feedback_divider | rtl/feedback_divider.sv, divider_ring.sv | divide by 51 in a Johnson ring, fb from the kit flop sky130_fd_sc_hd__dfrtp_1 that ends it, held while en is low |

## Loop model

The rows that need long settling runs (phase margin, lock time and the 64-word sweep) are judged on a real-number SystemVerilog model of the loop in Icarus, one module a block in model/. It runs the product RTL of phase_control and feedback_divider with the kit's functional cell models, so the reference and divider edges are those of the logic. The PFD sets UP and DN after its measured delays and clears both one reset overlap after the later one. The pump's current is read from a table of UP and DN current against both the pump output and the V-to-I input, so the current follows vctrl through the long-way step and keeps its floor at vctrl = 0. The filter is solved exactly between changes of pump current, since its charge-weighted mean ramps and the voltage across R relaxes with one time constant. The VCO phase is the integral of f(vctrl) from a measured table, with each edge placed inside its step.

Every table comes from ngspice at the corner in the same bench run (bohphaseloop/tables.py): f(vctrl) of the loaded VCO from 0 V to vdda (0 where the ring stops), both pump currents on a 0.05 V grid in both voltages, the PFD's overlap and delays with the pump as load, R, C1 and C2 solved from the filter's admittance, the precharge level, and the power-on delay of bias with en tied high. The model stops with an error when vctrl leaves 0 V to vdda.

| Figure | How it is taken |
|---|---|
| phase_margin_deg | continuous-time margin of Icp Kvco Z(s) / (51 s) at the table's locked point; printed beside it are the margin with half a reference period of delay (sampled_margin_deg), the margins with the loop gain at 0.8 and 1.2, and the slowest closed-loop pole over those gains (slow_pole_per_s) |
| lock_us | from en rising with the filter precharged to the last reference edge at which fb minus ref, less its final value, exceeds 2 degrees of output (21.8 ps); the final value is the mean over the last 5 us of a 45 us run, whose spread there must stay within 0.5 degree |
| lock_power_up_us, lock_clock_loss_us, lock_from_zero_us | by the same rule: from vdda at 90% with en tied high (the model starts at ena's release with the filter where the bias simulation left it), from the return of clk320 after 100 us without it, and from vctrl = 0 with en high; printed only |
| word_error_deg | words 1 to 63 and back to 0, each loaded 8.2 us after the last, the output phase 8 us after each load against its target from word 0; the size of the worst error, with its sign and word printed beside it, and the five long-way steps named |
| model_difference_ns | loop_start runs the model on its own start (the same vctrl, fb 2 ns late) from tables that it simulates itself, with the tuning search's points added to the VCO table, and compares the PFD error after six reference cycles |

## Logic bench

The logic bench (benches/logic.py) runs phase_control and feedback_divider around the loop model at tt, from block tables that it simulates itself, and checks the log. en is low for the first microsecond. After lock at word 0 it loads 373 words 8.2 us apart: every step between neighbouring words both ways (63 and 0 are neighbours), and every jump into and out of words 0 and 13. Each load lands on the counter wrap, one or half a count either side of it, on or next to the sixth count before it, or inside the frame, in turn. The last word is loaded while en is low for 10 us.

| Check | Rule |
|---|---|
| ref edges | exactly one in every counter frame (from half a count before one wrap to half a count before the next), on a clk320 edge, 59 w mod 64 counts after the wrap for the word w in force |
| word in force | a load more than six counts before a wrap takes effect at that wrap and a later one at the next; a load exactly six counts before it races the synchroniser, so either is accepted |
| output phase | within 1.5 degrees of its word's position (w/64 of a cycle from word 0), 8 us after each load and 20 us after en rises again |
| enable | no fb edge from 100 ns after en falls until it rises, and an fb edge within 1 us after it rises |

failures counts every miss, and the bench prints the first 20. The bench also compiles and runs the reset test tests/rtl/tb_reset.sv, which counts unknown outputs of both blocks from inside the first reset onwards (reset_unknowns).

## Logic flow

The flow bench (benches/flow.py) runs the kit's stock OpenROAD flow scripts on phaseloop_digital, the logic's top (rtl/phaseloop_digital.sv with phase_control and feedback_divider), from synthesis through detailed routing and the finish step's extraction, on one core. Its design configuration and constraints are in flow/. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95 together, and the bench then times the routed block with its extracted parasitics one Liberty corner at a time (flow/timing.tcl), as sign-off does.

| Constraint | Value |
|---|---|
| clk320 | 3.125 ns |
| vco_clk | 1.538 ns, 650 MHz, the limit of the vco_fmax row |
| derate | 0.95 early, 1.05 late |
| word, load, rst_n | asynchronous, bounded to one clk320 period, no hold check |
| en, rst_n | asynchronous, bounded to one vco_clk period, no hold check |
| ref_out, fb | no output delay; the cell that drives each must stay the kit's clock gate sky130_fd_sc_hd__dlclkp_1 and flop sky130_fd_sc_hd__dfrtp_1, which the whole-loop benches simulate |

The bench prints setup and hold slack at both corners, their worst (worst_slack_ns, with its path), the routing and DRC violations after detailed routing from the router's report (route_violations), and the cell count. It fails when a report is missing, cut short or not understood, or when the output stage has changed. The flow's own `make lvs` fails as installed, so the bench stops after the finish step's reports.

## Ports of the analog top level

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | logic supply for the output buffers |
| ref, fb | input | reference from phase_control and feedback from the divider |
| en | input | enable; low holds the PFD and pump off and precharges the filter |
| trim3 to trim0 | input | DN trim code, 8 nominal |
| vco_clk | output | VCO clock to the divider |
| out | output | 255 MHz LO |

## Trim

A die is trimmed once in production, at 27 C and 1.8 V, and the code is then held at every supply and temperature. The trim bench (benches/trim.py) drives the core with coincident ref and fb edges, holds vctrl at its locked value, and reads the net charge that the pump puts into the filter over one reference cycle. The search (bohphaseloop/trim.py) runs codes 0 and 15 first. When their charges have the same sign, the zero lies beyond the trim's reach, and the die is reported out of reach at the nearer end code with the charge left there (out_of_reach, residual_charge_fc). Otherwise the zero is interpolated between the ends, the two codes around it are run, and the search steps until two neighbouring codes bracket the sign change, keeping the one with less charge. A charge that does not fall as the code rises stops the bench. The bench then measures the offset at the corner with the code held. Offsets are the net charge per cycle at coincident edges over the pump's reference current, whose size reads above that of the edge offset at which the charge is zero. Every offset that the bench prints is read this way, the reach at codes 0 and 15 among them.

Every transient starts from an operating point with vctrl set by an .ic, and the bias cell's ready output is held high through it. A sample whose ngspice log shows a transient operating point (which drops every .ic), or whose vctrl at the first time point lies more than 1 mV from its locked value, fails the bench, so its offsets are never counted. `make check` prints the span of the trimmed offset (largest minus smallest) over the 20 samples of each mismatch row with scripts/trim_span.py, since two channels of an array may come from any two dies.

## Results

Every figure below comes from `signoff run` of signoff/phaseloop.toml and signoff/core.toml in `make check`, run by `.ci/run` in a clean clone of commit 48832f5 with ../shared beside it and an empty HOME, unless the row says otherwise. `make record` then ran in the same clone, so doc/corners.md holds that run's tables with its crossings and recorded runs, and doc/datasheet.md quotes the same run. signoff/phaseloop.toml ended SIGNOFF OPEN, with its three planted faults caught: every row is met but spo_trimmed_mismatch_hot, which stands in signoff/pending. signoff/core.toml ended SIGNOFF PASS. The benches of signoff/phaseloop.toml simulate pfd as extracted from its drawn layout and charge_pump as extracted with its parallel mirror units merged (wiring capacitance only), and bias, vco and loop_filter as schematics, with the top level's estimated wire loads between the cells. signoff labels such figures "on the schematic", because the macro's own top level is not drawn. Rows marked model come from the loop model, fed by tables that its bench simulates from those same netlists at the corner. Mismatch rows are 20 fixed-seed samples, each trimmed on its own at 27 C and 1.8 V. The datasheet (doc/datasheet.md) has the fuller table, the pins and operating conditions, the trim procedure and the main curves.

| Row | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spo_trimmed (ps) | within 20 | -1.7 | 7.7 | 9.4 |
| spo_trimmed_mismatch (ps, 20 samples) | within 20 | -8.2 to 7.6 | | |
| spo_trimmed_mismatch_cold, _hot (ps, 20 samples, project rows) | within 20 | | -9.5 to 18.7 | 3.2 to 20.3, unmet |
| spo_untrimmed (ps) | printed | 5.2 | 18.5 | 14.9 |
| pump_match (%) | at most 2 | 0.056 | 0.074 | 0.108 |
| pump_floor (%) | at least 5 | 12.2 | 8.2 | 14.2 |
| six_cycle_error (ns) | at most 1 | 0.24 | 0.27 | 0.11 |
| model_agreement (ns) | at most 0.25 | 0.021 | 0.029 | 0.0060 |
| phase_margin (deg, model) | at least 50 | 63.0 | 63.6 | 63.0 |
| lock_time (us, model) | at most 20 | 4.2 | 6.4 | 4.6 |
| word_error (deg, model) | at most 1.5 | 0.016 | 0.29 | 0.0014 |
| word_step (deg) | at most 1.5 | 0.013 | | |
| analog_power (mW) | at most 1.5 | 0.31 | | |
| pump_buffer_stability (deg) | at least 60 | 90 | 86 | 89 |
| bias_start (us) | at most 5 | 0.00 | 0.00 | 0.00 |
| period_jitter (ps, estimate from .noise) | at most 3, stretch | 7.9, unmet | 6.5, unmet | 8.9, unmet |
| logic_bench (failures, logic around the model at tt) | 0 | 0 | | |
| logic_reset (unknown outputs) | 0 | 0 | | |
| logic_slack (ns, ss_n40C_1v60 and ff_n40C_1v95 with 5% derate) | at least 0 | 0.113 | | |
| logic_route (violations) | 0 | 0 | | |
| vco_fmax (MHz, project row) | at most 650 | 569 | 434 | 619 |
| locked_vctrl (V, project row) | 0.65 to 1.0 | 0.765 | 0.891 | 0.712 |
| pfd_rearm_edges (project row) | exactly 2 | 2 | 2 | 2 |
| pfd_rearm_delay_ns (ns, project row) | at most 1.5 | 0.41 | 0.61 | 0.32 |
| pfd_rearm_spacing_ns (ns, project row) | 3.075 to 3.175 | 3.126 | 3.125 | 3.126 |
| power_on_release (V, project row) | 1.1 to 1.5 | 1.34 | 1.32 | 1.38 |
| power_on_release_mismatch (V, project row, 20 samples) | 1.1 to 1.5 | 1.27 to 1.38 | | |

logic_slack is the worst of setup and hold at both corners, setup at ss_n40C_1v60 from the divider's run flop to its last flop, on 185 cells. The spans of the trimmed offset over the 20 samples (scripts/trim_span.py) are 15.9 ps at tt, 28.1 ps at ss_cold and 17.1 ps at ff_hot. Samples 7 and 16 are out of the trim's reach at 27 C at every corner (out_of_reach), and their end codes leave them within 8.7 ps there. The trim's reach at tt runs from -46.5 ps (code 0) to +48.4 ps (code 15) against the untrimmed 5.2 ps, while the untrimmed offset over the 20 samples at tt spreads from -50.1 to 54.7 ps with a sigma of 21.4 ps (signoff/pending, untrimmed_spread).

The model bench also prints the figures below in the same run. The sampled margin takes half a reference period of delay off the continuous one, and the slowest pole is taken over the loop gain at 0.8, 1.0 and 1.2 of nominal with the corner's own R and C. The lock times other than lock_time are printed only, and lock_power_up_us counts from vdda at 90%.

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampled_margin_deg | 42.0 | 44.6 | 36.6 |
| margin at 0.8 and 1.2 of the loop gain (deg) | 61.2, 63.9 | 62.1, 64.1 | 61.1, 63.9 |
| crossover_khz | 585 | 526 | 732 |
| slow_pole_per_s | 1.55e6 | 1.43e6 | 1.94e6 |
| lock_power_up_us | 5.9 | 9.8 | 5.2 |
| lock_clock_loss_us, after 100 us without clk320 | 28.4 | 46.6 | 17.8 |
| lock_from_zero_us, vctrl = 0 with en high | 28.4 | 46.4 | 17.8 |
| worst long-way step, words 12 to 13 (deg) | 0.016 | 0.29 | 0.0014 |

The drawn core alone (signoff/core.toml, signoff's own extraction with every unit a device, same run):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pump_match on the drawn pump, its reference from real sources (%) | at most 2 | 0.062 | 0.040 | 0.110 |
| pfd_reset_overlap (ns) | 0.4 to 1.0 | 0.60 | 0.87 | 0.47 |
| pfd_skew, UP rise minus DN rise (ps) | within 10 | -0.04 | 1.7 | -0.6 |
| pfd_skew_complement, UPB fall minus DNB fall (ps) | within 10 | -0.03 | 5.8 | -1.1 |
| DRC (KLayout deck and Magic), LVS | clean | pfd 1036 um2, 92 devices matched | charge_pump 19,400 um2, 58 devices matched once parallel units merge | |

The DN steering pair and its two gate loads are 1/2 instead of 1/0.15 (doc/design_notes.md, Trimmed offset at the ends of the range). At -40 C and 1.62 V the pair saturates, and its threshold mismatch then moves ydn at every steer, which the trim at 27 C never sees. The longer pair has 3.7 times less threshold spread, and the trimmed offset over the 20 samples at ss_cold went from -37.9 to 62.3 ps to -9.5 to 18.7 ps. The trim bench also prints each pump's charge window. At ss_cold they are 866.9 ps for UP and 870.5 ps for DN, against 701.3 and 702.6 ps at the trim conditions. doc/corners.md, written by `make record` after the CI run above in the same clone, holds the crossings and the runs too long for CI, all of commit 48832f5. loop_word's step reads 0.13 degrees at ss_cold and 0.037 at ff_hot, and the start 1 mV off the tuned vctrl gives 0.64 and 0.14 ns after six cycles. The model's step error on loop_word's 184 ns step at tt is 0.014 degree against 0.013 on transistors in the same run. Every crossing meets its rows but period_jitter, the stretch row, except bias_startup and vco_noise at ss_1v62_m40, which ran past their minutes in the record because it ran beside CI at the lowest priority. Run alone afterwards on the same commit (`signoff sim scripts/crossings.toml bias_startup --corner ss_1v62_m40`, and vco_noise likewise), bias_startup met its rows there (release at 1.32 V, 1.26 to 1.37 V over 20 samples) and period_jitter read 6.5 ps.

These runs do not cover:
- wire resistance in the drawn cells (extraction is capacitance only), or any drawn wire between the cells and the rest of the macro;
- mismatch of each unit of the pump's mirrors in the macro's runs, since each merged group of units takes one draw with the spread of their mean;
- mismatch anywhere but the trim (20 samples at each sign-off corner) and the power-on release at tt in CI, and the word step on transistors anywhere but tt in CI (ss_cold and ff_hot are recorded once in doc/corners.md);
- the trim through the macro's own pins, since the trim bench drives the core with coincident edges that the logic has no mode to make (signoff/pending, trim_through_pins);
- the trim bench's own edge buffers, which carry mismatch and move single samples by up to about 15 ps at ss_cold (doc/design_notes.md, Mismatch attribution of the trimmed offset);
- mismatch, noise, charge injection and the trim code in the loop model, whose tables hold nominal devices at trim code 8, and the pump's lag through its reference path (signoff/pending, model_pump_lag);
- the model against the transistors beyond the six-cycle start in CI and loop_word's step at tt, recorded once outside CI;
- noise in the time domain, since ngspice's devices are silent in transient.

## Run time

The clean-clone `.ci/run` of commit 48832f5 took 39.7 minutes on 8 cores of a fast host, on which vco_noise's analysis at tt took 34.2 s (29 s on the fastest host seen and about 80 s on the slow one). `make record` ran in the same clone at the lowest scheduling priority from the first minute on, so it took only the cores that CI left idle. signoff starts loop_word first, and every other bench of both configurations finished while it ran. signoff runs the planted faults after all the rows, and they added 5.2 minutes at the end. The whole run used 199 minutes of CPU.

| Bench | Corner | Wall time (s) | minutes |
|---|---|---|---|
| loop_word | tt | 1532 | 110 |
| loop_start | tt, ss_cold, ff_hot | 442, 417, 467 | 40 |
| logic | tt | 147 | 14 |
| model | tt, ss_cold, ff_hot | 103, 120, 106 | 11 |
| trim, nominal | tt, ss_cold, ff_hot | 56, 99, 119 | 14 |
| trim, one mismatch sample | tt, ss_cold, ff_hot | 51 to 75, 103 to 123, 116 to 135 | 14 |
| flow | once | 92 | 11 |
| pfd_rearm | tt, ss_cold, ff_hot | 39, 38, 38 | 5 |
| vco_noise | tt, ss_cold, ff_hot | 34, 28, 35 | 4 |
| cp_compliance | tt, ss_cold, ff_hot | 36, 36, 33 | 5 |
| bias_startup, cp_buffer | each corner | 6 at most | 1 |
| cp_match, pfd_overlap (signoff/core.toml) | each corner | 26 at most | 2 |
| planted faults of signoff/phaseloop.toml | tt, ss_cold, ff_hot | 311 in all | |

Each bench's minutes is at least 1.5 times its time on the slow host, or 5.25 times its time on a fast host where no slow-host time is recorded, and at most 110 (doc/design_notes.md, Bench repairs and time budgets). The 60 trim samples cost about 110 minutes of CPU here. On the slow host a sample takes about 3.5 times as long (up to about 8 minutes at ff_hot), the samples share the cores left beside loop_word's two simulators, and CI there should take about 100 minutes against its hard limit of 120 and its 30-minute aim (signoff/pending, ci_time). That estimate is scaled from this run and was not measured.

## Running it

The tools it needs are ngspice 45, Icarus Verilog 13, Magic, Netgen and KLayout, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Both commands below first run `make setup`, which installs numpy and pytest with pip where they are missing. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means every failure stands in `signoff/pending`, which lists each unmet row with its figure and reason and every part not built yet.

```
make typ      # builds the logic and draws the core, then every bench at the typical corner, the whole loop among them
make check    # what CI runs: the tests, then signoff run on signoff/phaseloop.toml and signoff/core.toml side by side, and the pending list
```

`make draw` draws pfd and charge_pump into build/layout with layout/core.tcl, then extracts the pump with layout/extract.tcl and merges its parallel units with scripts/merge_parallel.py into build/layout/charge_pump.spice, the netlist that signoff/phaseloop.toml simulates. `make layout` also runs the DRC, LVS and extraction of both cells. `make trim` runs the production trim at 27 C and 1.8 V and prints the code and the offsets before and after. `make model` builds the loop model (`make rtl` does too) and runs the model bench, block tables first, at tt, ss_cold and ff_hot. `make corners` runs `make check` and then `make record`, which runs each block's shortest bench at the crossings of scripts/crossings.toml and the runs too long for CI, among them the model on loop_word's step against that run's transistors (scripts/model_step.py), and writes doc/corners.md. It then makes the datasheet's plots from the same sign-off run (scripts/datasheet_plots.py, which needs matplotlib and installs it where it is missing) and plots the drawn core (layout/plot.py). `make record` runs no more simulators at once than the host has cores (at least two, since loop_word and the trims each take two). scripts/crossings.toml sits outside signoff/ because CI runs every configuration there whole. CI runs `.ci/run`, which installs pytest and numpy and calls `make check`.
