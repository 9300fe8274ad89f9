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
| charge_pump | circuits/charge_pump.spice, layout/core.tcl | cascoded current-steering pump, unity-gain buffer on the dummy branch, 4-bit DN trim DAC (92% to 107% in 1% steps); both mirrors drawn as common-centroid arrays of 4% units with dummies at the ends |
| loop_filter | circuits/loop_filter.spice | 17.6 kOhm and 49 pF in series, 2.7 pF across, switched precharge divider to 0.45 vdda |
| phaseloop | circuits/phaseloop.spice | analog top level, not a listed cell |
| phase_control | rtl/phase_control.sv, phase_counter.sv, phase_channel.sv | shared 6-bit counter, word register loaded at wrap, L_in = 59 L_out mod 64, compare registered one count ahead, ref = clk320 through the kit's clock gate sky130_fd_sc_hd__dlclkp_1 |
| feedback_divider | rtl/feedback_divider.sv, divider_ring.sv | divide by 51 in a Johnson ring, fb from the kit flop sky130_fd_sc_hd__dfrtp_1 that ends it, held while en is low |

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

## Results

Every figure below comes from `signoff run signoff/phaseloop.toml` in `make check` (run by `.ci/run` in a clean clone) on this revision, on schematic netlists with estimated wire loads. No layout is drawn yet. Mismatch rows are 20 fixed-seed samples at tt. Rows that the loop model carries have no figure yet, and `signoff/pending` lists them with the other open parts.

| Row | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spo_trimmed (ps) | within 20 | 1.7 | 16.9 | -5.5 |
| spo_trimmed_mismatch (ps, 20 samples) | within 20 | -3.9 to 2.6 | | |
| spo_untrimmed (ps) | printed | 9.1 | 22.9 | 1.5 |
| pump_match (%) | at most 2 | 0.06 | 0.15 | 0.05 |
| pump_floor (%) | at least 5 | 11.6 | 7.9 | 13.6 |
| six_cycle_error (ns) | at most 1 | 0.23 | 0.26 | 0.12 |
| word_step (deg) | at most 1.5 | 0.044 | | |
| analog_power (mW) | at most 1.5 | 0.31 | | |
| pump_buffer_stability (deg) | at least 60 | 92 | 90 | 95 |
| bias_start (us) | at most 5 | 0.10 | 0.10 | 0.00 |
| period_jitter (ps, estimate from .noise) | at most 3, stretch | 7.8, unmet | 6.4, unmet | 8.7, unmet |
| vco_fmax (MHz, project row) | at most 650 | 557 | 429 | 600 |
| locked_vctrl (V, project row) | 0.65 to 1.0 | 0.775 | 0.899 | 0.720 |
| pfd_rearm_edges (project row) | exactly 2 | 2 | 2 | 2 |
| pfd_rearm_delay_ns (ns, project row) | at most 1.5 | 0.28 | 0.43 | 0.21 |

The loop_start bench also prints Kvco at lock (1.11, 0.83 and 1.32 GHz/V at tt, ss_cold and ff_hot in the same run). loop_word takes the output phase over four reference cycles centred 8 us after the word change, against a second run of the same deck held at word 0 on another core. Held at word 0, the locked output phase of each reference cycle spread by 0.18 degrees over the last ten cycles. loop_word took 13.5 minutes on two cores (24.8 minutes of CPU), and the whole `.ci/run` took 17 minutes on 8 cores, with one other two-core simulation running beside it.

These runs do not cover:
- a drawn or extracted core (spo_trimmed, spo_trimmed_mismatch and pump_match are specified on it);
- the loop model, so phase_margin, lock_time, word_error and model_agreement have no figure;
- the crossings (ss at 1.62 V and -40 C, ff at 1.62 V and 85 C, R and C against the transistors, sf and fs);
- mismatch anywhere but the trim at tt, and the word step anywhere but tt;
- noise in the time domain, since ngspice's devices are silent in transient.

## Running it

The tools it needs are ngspice 45, Icarus Verilog 13, Magic, Netgen and KLayout, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means every failure stands in `signoff/pending`, which lists each unmet row with its figure and reason and every part not built yet.

```
make typ      # builds the logic and draws the core, then every bench at the typical corner, the whole loop among them
make check    # what CI runs: the tests, then signoff run on signoff/phaseloop.toml and signoff/core.toml, and the pending list
```

`make layout` draws pfd and charge_pump into build/layout with layout/core.tcl and runs their DRC, LVS and extraction. `make trim` runs the production trim at 27 C and 1.8 V and prints the code and the offsets before and after. `make corners` runs the whole sign-off, then each block's shortest bench at the crossings of signoff/crossings.toml and the runs too long for CI, and writes doc/corners.md. CI runs `.ci/run`, which installs pytest and numpy and calls `make check`.
