# bohphaseloop datasheet

bohphaseloop is a phase-programmable integer-N charge-pump PLL hard macro on SKY130. It makes a 255 MHz LO whose phase is set by a 6-bit word in steps of 5.625 degrees, each step within 1.5 degrees of its ideal place. One macro is one channel of a beam-steering LO.

A 320 MHz clock (clk320) drives a 6-bit counter, and a retimed comparator fires the 5 MHz reference on the count that the word selects. The PLL multiplies that reference by M = 51. Delaying the reference by one count moves the output by 51/64 of its cycle, so a reference delay of L_in counts puts the output at position 51 L_in mod 64. Because 51 is odd, all 64 positions can be reached. The logic therefore turns the wanted position L_out into L_in = 59 L_out mod 64, since 59 is the inverse of 51 modulo 64. For example, word 1 delays the reference by 59 counts (184 ns), and 51 x 59 = 3009 = 47 x 64 + 1 places the output at position 1. The odd-modulus mapping follows "A 10 bits three channels 0.35 um SiGe phase shifter" (Coviello, Avitabile, Piccinni, Margiotta), section II.

## Block diagram

```
 clk320 ──► phase_control ──ref──► pfd ──up,dn──► charge_pump ──► loop_filter ──vctrl──┐
 word, load ─┘  (logic)             ▲              ▲     ▲ trim[3:0]                     ▼
                                   fb          iref│     │ibuf                          vco ──► out (255 MHz)
                        feedback_divider ◄─────────┼─────┼───────────────────────────────┘
                             (logic, ÷51)          └─vco │      bias ──► ibuf, imin, ena
```

The PFD is a tri-state design with a reset delay and complementary outputs. The charge pump steers cascoded currents, keeps its dummy branch at the output voltage with a unity-gain buffer, and carries a 4-bit DN trim DAC. The loop filter is 17.6 kOhm in series with 49 pF, with 2.7 pF across them, and is precharged to 0.45 vdda while en is low. The VCO is a five-stage current-starved ring behind a source-degenerated V-to-I, which also supplies the pump's reference current. The bias block holds ena low after power-up until the bias current and the filter precharge have settled.

## Pins

The analog top level (phaseloop) and the two logic blocks make up the macro. ref, fb and vco_clk run between them inside the macro. The logic is hardened as one block, phaseloop_digital, which holds phase_control and feedback_divider (ref_out and fb are its outputs).

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdda, vssa | phaseloop | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | phaseloop | supply | logic supply, for the logic and the VCO's output buffers |
| clk320 | phase_control | input | 320 MHz clock of the counter and the reference |
| word[5:0] | phase_control | input | wanted output position L_out, in steps of 5.625 degrees |
| load | phase_control | input | a rising edge takes word, which is applied at a wrap of the counter |
| rst_n | phase_control, feedback_divider | input | asynchronous reset of the logic, active low, which sets word 0 |
| en | phase_control, feedback_divider, phaseloop | input | enable, whose low level holds the PFD and the pump off, precharges the filter and holds fb low |
| trim3 to trim0 | phaseloop | input | DN trim code, 8 nominal, held at the code found by the production trim |
| ref | phaseloop | input | reference from phase_control (its ref_out) |
| fb | phaseloop | input | feedback from feedback_divider |
| vco_clk | phaseloop, feedback_divider | output of phaseloop, input of the divider | VCO clock to the divider |
| out | phaseloop | output | 255 MHz LO |

phase_control takes en but does not use it. Its counter and reference keep running while the loop is disabled, so the reference phase is continuous across an enable. load passes through a two-flop synchroniser, and word is sampled on the third clk320 edge after load rises, so word must be steady from the rising edge of load for four clk320 cycles (12.5 ns). The new word moves to the comparator just before the counter wraps, so no reference cycle sees parts of two words. After en rises, the divider's first fb edge comes on the 29th vco_clk edge.

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.62 to 1.98 V |
| Logic supply vccd | equal to vdda at each sign-off corner |
| Temperature | -40 to 85 C |
| clk320 | 320 MHz |
| Reference | 5 MHz, from clk320 and the word |
| Output | 255 MHz (51 times the reference) |
| Phase step | 5.625 degrees (64 words) |

The macro is signed off at three corners:

| Corner | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

## Trim

The pump's static phase offset is trimmed once in production, at 27 C and 1.8 V, with coincident ref and fb edges. The trim looks for the DN trim code at which the net charge that the pump puts into the filter over one reference cycle is closest to zero. The code sets the DN current from 92% to 107% of nominal in steps of about 1%, code 8 being nominal. The search runs codes 0 and 15 first. When their charges have the same sign the die is out of reach, and the nearer end code is kept with the charge it leaves. Otherwise the zero is interpolated between the ends, the two codes around it are run, and the search steps until two neighbouring codes bracket the sign change, keeping the one with the smaller charge. In the run of commit 48832f5 the search at tt ran codes 0, 15, 6 and 7 and chose 7, and code 8 was then run for the untrimmed offset (see Trim search below). A sample whose operating point fell back to a transient one, or whose vctrl started more than 1 mV off its locked value, fails the bench.

The code is then applied to trim3 to trim0 and must be held there for as long as the macro runs. The macro has no register of its own for it. The offset at the corners is the one that the code found at 27 C and 1.8 V leaves there.

Offsets are the net charge per cycle at coincident edges over the pump's reference current, whose size reads above that of the edge offset at which the charge is zero. In the same run the trim reaches from -46.5 ps (code 0) to +48.4 ps (code 15) at tt, against the untrimmed 5.2 ps. Over the 20 mismatch samples at tt the untrimmed offset spreads from -50.1 to 54.7 ps with a sigma of 21.4 ps, and 2 of the 20 dies lie beyond the reach at 27 C (Design notes, Trim reach).

## Results

Every figure in the tables below comes from `signoff run` of signoff/phaseloop.toml and signoff/core.toml in `make check`, run by `.ci/run` in a clean clone of commit 48832f5, which ended SIGNOFF OPEN for signoff/phaseloop.toml, with spo_trimmed_mismatch_hot unmet (signoff/pending), and SIGNOFF PASS for signoff/core.toml, unless the text says otherwise. doc/corners.md holds that run's own tables, with the crossings and recorded runs that `make record` then ran in the same clone. Each corner column holds the figure at that corner, and a blank cell means that the row is judged at tt only, or once.

The source column says what was simulated:

- extracted core: pfd as extracted from its drawing and charge_pump as extracted with its parallel mirror units merged (wiring capacitance only), with bias, vco and loop_filter as schematics and the top level's estimated wire loads between the cells. signoff labels these figures "on the schematic", because the macro's own top level is not drawn.
- schematic: the cell's schematic alone, with no drawn cell in the bench.
- model: the real-number loop model, which runs the product logic on block tables that its bench simulates from the same netlists at the same corner.
- drawn core: the drawn pfd and charge_pump alone, with signoff's own extraction in which every unit is a device.

Mismatch rows are 20 fixed-seed samples, each trimmed on its own at 27 C and 1.8 V: spo_trimmed_mismatch at tt, and the project's rows spo_trimmed_mismatch_cold and spo_trimmed_mismatch_hot at ss_cold and ff_hot. The spans of the trimmed offset over the 20 samples are 15.9 ps at tt, 28.1 ps at ss_cold and 17.1 ps at ff_hot. Two of the 20 dies at each corner are out of the trim's reach at 27 C, and their end code leaves them within 8.7 ps there (samples 7 and 16 at every corner).

| Row | Specification | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| phase_margin (deg) | at least 50 | 63.0 | 63.6 | 63.0 | model |
| lock_time (us) | at most 20 | 4.2 | 6.4 | 4.6 | model |
| word_error (deg) | at most 1.5 | 0.016 | 0.29 | 0.0014 | model |
| word_step (deg) | at most 1.5 | 0.013 | | | extracted core |
| six_cycle_error (ns) | at most 1 | 0.24 | 0.27 | 0.11 | extracted core |
| model_agreement (ns) | at most 0.25 | 0.021 | 0.029 | 0.0060 | model against extracted core |
| analog_power (mW) | at most 1.5 | 0.31 | | | extracted core |
| spo_trimmed (ps) | within 20 | -1.7 | 7.7 | 9.4 | extracted core |
| spo_trimmed_mismatch (ps, 20 samples) | within 20 | -8.2 to 7.6 | | | extracted core |
| spo_trimmed_mismatch_cold and _hot (ps, 20 samples, project rows) | within 20 | | -9.5 to 18.7 | 3.2 to 20.3, unmet | extracted core |
| spo_untrimmed (ps) | printed | 5.2 | 18.5 | 14.9 | extracted core |
| pump_match (%) | at most 2 | 0.056 | 0.074 | 0.108 | extracted core |
| pump_floor (%) | at least 5 | 12.2 | 8.2 | 14.2 | extracted core |
| pump_buffer_stability (deg) | at least 60 | 90 | 86 | 89 | extracted core |
| bias_start (us) | at most 5 | 0.00 | 0.00 | 0.00 | schematic |
| period_jitter (ps, estimate from .noise) | at most 3, stretch | 7.9, unmet | 6.5, unmet | 8.9, unmet | schematic |
| vco_fmax (MHz, project row) | at most 650 | 569 | 434 | 619 | schematic |
| locked_vctrl (V, project row) | 0.65 to 1.0 | 0.765 | 0.891 | 0.712 | schematic |
| pfd_rearm_edges (project row) | exactly 2 | 2 | 2 | 2 | extracted core and the logic |
| pfd_rearm_delay_ns (ns, project row) | at most 1.5 | 0.41 | 0.61 | 0.32 | extracted core and the logic |
| pfd_rearm_spacing_ns (ns, project row) | 3.075 to 3.175 | 3.126 | 3.125 | 3.126 | extracted core and the logic |
| power_on_release (V, project row) | 1.1 to 1.5 | 1.34 | 1.32 | 1.38 | schematic |
| power_on_release_mismatch (V, project row, 20 samples) | 1.1 to 1.5 | 1.27 to 1.38 | | | schematic |
| logic_bench (failures) | at most 0 | 0 | | | logic around the model, Icarus |
| logic_reset (unknown outputs) | at most 0 | 0 | | | logic, Icarus |
| logic_slack (ns) | at least 0 | 0.113 | | | logic, routed, static timing |
| logic_route (violations) | at most 0 | 0 | | | logic, routed |
| pump_match on the drawn pump (%) | at most 2 | 0.062 | 0.040 | 0.110 | drawn core |
| pfd_reset_overlap (ns) | 0.4 to 1.0 | 0.60 | 0.87 | 0.47 | drawn core |
| pfd_skew, UP rise minus DN rise (ps) | within 10 | -0.04 | 1.7 | -0.6 | drawn core |
| pfd_skew_complement, UPB fall minus DNB fall (ps) | within 10 | -0.03 | 5.8 | -1.1 | drawn core |

logic_slack is timed at ss_n40C_1v60 and ff_n40C_1v95 with 5% derate, with vco_clk at 650 MHz, the limit of the vco_fmax row. Its worst path is setup at ss_n40C_1v60 from the divider's run flop to its last flop, and the block has 185 cells. The logic bench checked 15674 counter frames and 374 word loads, 125 of them within a count of the counter wrap. The drawn core is clean in DRC (the KLayout deck and Magic) and LVS in the same run. pfd takes 1036 um2 with 92 devices matched, and charge_pump 19,400 um2 with 58 devices matched once its parallel units are merged.

The model bench prints the figures below beside its rows, in the same run. The sampled margin takes half a reference period of delay off the continuous margin. The lock times after power-up, after a loss of clk320 and from vctrl = 0 follow the rule of lock_time, but have no limit.

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampled margin (deg) | 42.0 | 44.6 | 36.6 |
| margin at 0.8 and 1.2 of the loop gain (deg) | 61.2, 63.9 | 62.1, 64.1 | 61.1, 63.9 |
| crossover (kHz) | 585 | 526 | 732 |
| slowest closed-loop pole (1/s) | 1.55e6 | 1.43e6 | 1.94e6 |
| lock after power-up, from vdda at 90% (us) | 5.9 | 9.8 | 5.2 |
| lock after 100 us without clk320, from its return (us) | 28.4 | 46.6 | 17.8 |
| lock from vctrl = 0 with en high (us) | 28.4 | 46.4 | 17.8 |

Some figures fall outside the tables above. They come from `make record` in the same clone (doc/corners.md). loop_word's step reads 0.13 degrees at ss_cold and 0.037 at ff_hot, and the start 1 mV off the tuned vctrl gives 0.64 and 0.14 ns after six cycles. The model's step error on loop_word's 184 ns step at tt is 0.014 degree against 0.013 on transistors in the same run. Every crossing meets its rows but period_jitter, the stretch row, except bias_startup and vco_noise at ss_1v62_m40, which ran past their minutes in the record because it ran beside CI at the lowest priority. Run alone afterwards on the same commit (`signoff sim scripts/crossings.toml bias_startup --corner ss_1v62_m40`, and vco_noise likewise), bias_startup met its rows there (release at 1.32 V, 1.26 to 1.37 V over 20 samples) and period_jitter read 6.5 ps. The trimmed offset at ff_hot misses 20 ps on one sample by 0.3 ps (signoff/pending), and the period jitter estimate misses its 3 ps stretch target at every corner.

These runs do not cover:

- wire resistance in the drawn cells, since extraction is capacitance only, or any drawn wire between the cells and the rest of the macro, whose top level is not drawn;
- the mismatch of each unit of the pump's mirrors in the macro's benches, since each merged group of units takes one draw with the spread of their mean;
- mismatch anywhere but the trim (20 samples at each sign-off corner) and the power-on release at tt, and the word step on transistors anywhere but the three sign-off corners;
- the trim through the macro's own pins, since the trim bench drives the core with coincident edges that the logic has no mode to make;
- mismatch, noise, charge injection and any trim code but 8 in the loop model, whose tables hold nominal devices;
- the model against the transistors beyond the six-cycle start and, outside CI, loop_word's step at tt;
- noise in the time domain, since ngspice's devices are silent in transient;
- the logic anywhere but around the model's tables at tt in zero delay, and its timing anywhere but in the flow's static analysis;
- the flow's parasitics at each corner, since the finish step extracts once with the platform's own rules;
- the timing of ref_out and fb, which have no output delay because the loop takes up their fixed delays;
- the release of rst_n, which is asynchronous to both clocks and has no synchroniser; the flow bounds it to one clock period, and no bench releases it next to a clock edge.

## Plots

The plots below were made by scripts/datasheet_plots.py in `make record` on commit 48832f5, from the build folder of the same `signoff run` that gives the tables above. Each PNG names that folder in its metadata.

### VCO tuning

f(vctrl) of the loaded VCO from the model bench's VCO table at each corner. The circles mark where the table crosses 255 MHz, the loop's locked point.

![f(vctrl) of the loaded VCO at tt, ss_cold and ff_hot](vco_tuning.png)

### Pump current

UP and DN current against the pump output, with the V-to-I input held at the locked vctrl (dotted) and trim code 8, from the model bench's pump table. The shaded span is the 0.5 to 1.1 V over which pump_match is judged. UP falls off as the output nears vdda and DN as it nears ground.

![UP and DN pump current against pump output](pump_current.png)

### Trim search

Static phase offset at each code that the trim bench simulated. The filled points are at the trim conditions (1.8 V and 27 C) with each corner's devices, and the open squares at the corner's own supply and temperature with the code held. Stars mark the chosen code at the conditions that the spo_trimmed row judges.

![Static phase offset against trim code](trim_offset.png)

### Trimmed offset over mismatch

The trimmed offset of each of the 20 mismatch samples, each trimmed at 27 C and 1.8 V and measured at the corner with its code held. The legend gives each corner's span.

![Trimmed offset of each mismatch sample at each corner](trim_mismatch.png)

### Word error

Output phase error of every word against word 0, 8 us after its load, in the model's 64-word sweep. The words are loaded 8.2 us apart in the order 1 to 63 and then back to 0. At ss_cold the errors peak on the five long-way steps (0 to 1, 12 to 13, 25 to 26, 38 to 39 and 51 to 52), in which the reference moves 59 counts late.

![Phase error of the 64 words at three corners](word_error.png)

### Lock from enable

PFD error (fb minus ref at each ref edge) and vctrl in the model's sweep run, from en rising with the filter precharged. The dotted lines mark the lock time of each corner. The PFD error settles at a static offset of 15 ps at tt and ff_hot and 31 ps at ss_cold, the model's offset at trim code 8.

![PFD error and vctrl from en through lock](lock_transient.png)

### Drawn core

The drawn pfd (top) and charge_pump, plotted by layout/plot.py in the same `make record` run from the drawing that the tables describe.

![Drawn pfd and charge_pump](core_layout.png)
