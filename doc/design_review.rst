Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. They worked concrete cases through it by hand and
with behavioural arithmetic, and reported the faults below, each with its
failing case. The plan was fixed for every one of them. A second reading of the
fixed plan found the cases S1 to S3. The first cut of the circuit was then read
and run from a clean clone, and the changed plan read again, which gave the
cases C1 to C10. "Pending" means the part that covers the case is not built
yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The self-bias holds Icp Kvco R but not the filter zero, which moves by
       1.24 at ss_cold. After the 184 ns long-way word step the residue at
       8 us is about 10 degrees at ss_cold.
     - Crossover 550 kHz, zero at fc/3, pole at 6 fc (17.6 kOhm, 49 pF,
       2.7 pF). The slowest closed-loop pole stays above 1.2e6/s at every
       R C corner with the loop gain 20% high or low.
     - model bench: the 64-word sweep at each corner, naming the five wrap
       steps, and slow_pole_per_s with the loop gain at 0.8 and 1.2.
       loop_word runs the long-way step on transistors at tt.
   * - R2
     - serious
     - With half a reference period of sampling delay the filter has 42 to 47
       degrees, and no passive filter gives both 50 sampled degrees and
       1 degree at 8 us.
     - The phase_margin row reads the continuous-time margin from measured
       Kvco, Icp and filter. The sampled margin is printed beside it and the
       time-domain model carries the settling rows.
     - model bench prints phase_margin_deg and sampled_margin_deg at every
       corner.
   * - R3
     - serious
     - With f/Kvco = 0.51 V the VCO locks at 1.04 V (tt) and 1.14 V
       (ss_cold), above the pump's 1.1 V compliance.
     - Kvco at lock 0.8 to 1.4 GHz/V, imin near 10% of the ring current,
       filter R halved. Lock falls at 0.65 to 1.0 V.
     - loop_start prints the locked vctrl and Kvco at each corner.
   * - R4
     - serious
     - A 1.05 ns reset overlap at ss_cold makes half a trim step 5.3 ps, plus
       17 ps of drift. A search on the sign of the charge alone leaves a whole
       step.
     - Reset pulse 0.4 to 1.0 ns. The search ends by simulating both codes
       around the sign change and keeping the smaller charge.
     - trim prints the overlap, the code and both bracketing residuals at
       every corner.
   * - R5
     - serious
     - Word 13 to 0 matches on two consecutive counts. A reference pulse one
       count wide stays high for both and an edge is dropped.
     - The reference pulse is half a count wide. The PFD re-arms within
       3.125 ns at ss_cold.
     - logic bench at tt: one ref edge per counter frame over every
       consecutive word pair both ways and every jump into and out of words
       0 and 13. pfd_rearm at every corner, with two edges 3.125 ns apart.
   * - R6
     - serious
     - With vctrl at 0 V (power-up with en high, or a lost reference) the
       self-biased pump current is at leakage level and the loop never
       locks.
     - imin is mirrored into the pump reference, a floor near 10% of Icp.
     - cp_compliance row pump_floor. model bench: lock_from_zero_us and
       lock_clock_loss_us at every corner.
   * - R7
     - minor
     - A word step of one count (word 0 to 51) is linear and cannot show R1.
     - word_step uses word 0 to 1, the 184 ns long way.
     - loop_word at tt.
   * - R8
     - minor
     - A start 2 mV off gives 1.26 ns after six cycles.
     - Secant search on the loaded VCO to 0.05% of 255 MHz.
     - loop_start. The 1 mV either way run is recorded by make corners.
   * - R9
     - minor
     - If iref follows the swept pump output, Icp is zero at 0.5 V.
     - A separate vco instance at the locked vctrl feeds iref.
     - cp_compliance prints Icp at both ends of the sweep.
   * - R10
     - minor
     - At ff_hot the VCO reaches about 690 MHz during acquisition and the
       divider miscounts.
     - VCO highest frequency at most 650 MHz. The divider is timed there.
     - loop_start prints f at vctrl = vdda at every corner (row vco_fmax).
       The flow bench times vco_clk at 650 MHz.
   * - R11
     - minor
     - During enable and the long-way step vctrl spans 0.46 to 1.46 V,
       outside tables measured over 0.5 to 1.1 V.
     - Tables from 0 V to vdda (see E2); the model fails a run in which
       vctrl leaves 0 V to vdda.
     - model bench at every corner.
   * - R12
     - minor
     - ss_n40C_1v60 is slower than ss_100C_1v60 and the loop runs at -40 C.
     - The flow's slow corner is ss_n40C_1v60.
     - flow bench.
   * - S1
     - serious
     - The model's pump table holds iref at the locked vctrl, but the real
       pump current follows vctrl. During the 184 ns DN pulse of the long-way
       step it falls to about 6 uA, and the next PFD error is about 90 ns
       where a frozen table gives 16 ns.
     - The model's pump table is measured against both output voltage and
       V-to-I input, so iref follows vctrl. The model is compared with
       loop_word at tt.
     - model bench (two-dimensional pump table). The comparison with
       loop_word's step is recorded by make corners (scripts/model_step.py).
   * - S2
     - serious
     - Nothing measured the VCO frequency at vctrl = vdda. At ff_hot a
       linear V-to-I reaches 1.5 GHz there, the divider miscounts and the
       loop stays at the top of its range.
     - The V-to-I current is limited so the VCO stays under 650 MHz at every
       corner. loop_start prints the frequency at vctrl = vdda and a row of
       the project's configuration holds it. The flow will time vco_clk at
       the measured figure.
     - loop_start row vco_fmax. The flow bench times vco_clk at 650 MHz.
   * - S3
     - serious
     - With en tied high at power-up the precharge is skipped, vctrl starts
       at 0 V and the floor current needs 23 to 33 us to reach the V-to-I
       threshold, beyond the 20 us lock time.
     - A power-on signal in the bias block holds the PFD and pump off and the
       precharge on until the bias and the filter have settled, whatever en
       does.
     - bias_startup prints the power-on delay. model bench,
       lock_power_up_us.
   * - C1
     - serious
     - loop_word took over 45 minutes of one core and timed out in CI, so
       analog_power had no value.
     - The word 0 phase comes from a second run of the same deck held at
       word 0, run at the same time on another core, so the change comes one
       reference cycle after an aligned start. The macro's benches simulate
       the drawn pump with its parallel units merged, and the loop's decks
       factor with KLU. pfd_rearm runs without the ring. Every bench prints
       its CPU time.
     - Every bench prints its CPU time in CI, loop_word its wall time too.
       The clean-clone CI of d6c8e05 took 94 minutes on a slower machine,
       84 of them in loop_word (pending, ci_time).
   * - C2
     - serious
     - With no word change the locked output phase wandered +-1.6 degrees per
       reference cycle at trtol 7 and a 50 ps step, the size of the
       1.71 degree word_step figure.
     - Whole-loop numerics at reltol 1e-4 (trap, 25 ps largest step), shared
       by the tuning search. Phases are means over four reference cycles,
       taken against the held run.
     - loop_word prints locked_spread_deg from the held run; one run at a
       12.5 ps largest step outside CI, recorded in the design notes.
   * - C3
     - serious
     - A bench-only flop retimed ref on the falling clk320 edge and merged
       the two edges of word 13 to 0.
     - ref is clk320 through the kit's clock gate sky130_fd_sc_hd__dlclkp_1,
       enabled by a registered compare one count ahead, and fb comes from
       the divider's last kit flop. The whole-loop decks simulate both cells
       as transistors.
     - pfd_rearm at every corner (rows pfd_rearm_edges, pfd_rearm_delay_ns);
       the Icarus test of phase_control with the kit's cell models, word 13
       to 0 included.
   * - C4
     - serious
     - ena is released at 1.0 to 1.3 V of vdda on the 100 us ramp.
     - A detector that trips at Vgs + 2 (R/Rs) dVgs, with large mirror
       devices against mismatch and every weak node low in the ready state,
       so the operating points beside the pump converge as before. It
       releases ena at 1.32 to 1.38 V over the corners and crossings with
       nominal devices, and at 1.25 to 1.42 V over 20 samples at tt,
       ss_cold and ff_hot.
     - Project rows power_on_release at every corner and
       power_on_release_mismatch over 20 samples at tt, both 1.1 to 1.5 V;
       bias_startup at the crossings in make corners.
   * - C5
     - serious
     - trim reads currents through instance probes and the whole-loop decks
       set .ic on inner PFD nodes by hierarchical name, which an extracted
       core renames.
     - The trim bench reads UP and DN through its own ammeter at cpout, with
       one switch held on at a time. The whole-loop decks set .ic only on
       qup and qdn, nets at the pfd's own level that keep their names once
       extracted.
     - trim, pfd_rearm, loop_start and loop_word run on the extracted pfd in
       CI.
   * - C6
     - serious
     - The trimmed offset drifts 13.7 ps from 27 C and 1.8 V to ss_cold, and
       the UP mirror is in triode at -40 C and 1.62 V.
     - vbp from a cascode replica on a triode pfet, so the UP units keep
       75 mV or more at ss_cold; UP cascodes short and narrow and UP switches
       4/0.15 against the charge that the switch pair's threshold mismatch
       moves at every steer. Both sides of each PFD output split are built
       from inverters, with equal mean delay, and each of up, upb, dn and
       dnb carries one UP and one DN switch gate. The nominal trimmed
       offset is 1.1, 5.4 and 3.8 ps at tt, ss_cold and ff_hot.
     - trim prints each pump's charge window, UP minus DN and the dummy
       offset at the trim conditions and at the corner, on the extracted
       core in CI, and make corners runs 20 samples at ss_cold and ff_hot.
       Over mismatch at ss_cold the DN switch pair leaves triode and the
       target is missed after three attempts, so it stands in
       signoff/pending.
   * - C7
     - minor
     - The ring's stage current sources carry drain areas that no folding
       gives.
     - Every MOS of bias, vco and loop_filter carries the junction areas of
       a stated folding; pfd and charge_pump are extracted.
     - loop_start prints vco_fmax, locked_vctrl and Kvco at every corner.
   * - C8
     - minor
     - The wires between pfd and charge_pump lie in neither cell's
       extraction.
     - The top level keeps their estimated loads until it is drawn.
     - circuits/phaseloop.spice keeps cw_up, cw_upb, cw_dn and cw_dnb; the
       whole-loop benches simulate both cells extracted.
   * - C9
     - minor
     - A mirror of 1% units roughly doubles the whole loop's cost per step.
     - Mirror units of 4% of Icp (nfet 2/4, pfet 10/4), the 1% and 2% trim
       segments as four and two units in series. signoff's extraction of
       the pump has 152 transistors, and the netlist that the macro's
       benches simulate merges parallel units into 57.
     - loop_word prints its CPU and wall time on the extracted core in CI.
   * - C10
     - minor
     - Scratch files sat at the project's root.
     - Removed; run output stays under build/.
     - None needed.

The landed core was then run from a clean clone on a slow host, and its
benches, logs and notes were read, which gave the cases D1 to D5. The plan for
the loop model, the logic bench and the datasheet was read against the
specification and the lock, which gave E1 to E7.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - CI on a slow host took 94 to 101 of its 120 minutes. loop_word alone
       needs about 80 of them and started 8 minutes late, because signoff
       starts runs in the order of the locked rows and the trim runs came
       first, and signoff/core.toml ran after the whole macro run.
     - Locked rows listed longest run first, with no limit changed.
       signoff/core.toml runs beside the macro run, with at most 8
       simulators at once. Every added bench finishes while loop_word runs,
       and no bench's minutes exceeds 110.
     - Clean-clone CI, with the host's pace, in the README's run-time table.
   * - D2
     - serious
     - The trim reaches about -48 to +42 ps at tt, while the untrimmed offset
       of the drawn core has a sigma of about 21 ps over 20 samples. A die
       beyond the reach plus the 20 ps window cannot be trimmed into the
       specification.
     - trim prints its reach at the corner (the offsets at codes 0 and 15)
       beside the untrimmed offset, and the share of dies that it covers is
       stated. The devices that set the spread are not yet found.
     - trim at every corner and over 20 samples at tt in CI. The cause stays
       open as untrimmed_spread.
   * - D3
     - minor
     - doc/corners.md describes commits older than the README's.
     - make corners is rerun on the final circuits before release.
     - doc/corners.md names one commit for all its tables (pending, with the
       datasheet).
   * - D4
     - minor
     - The open trim drift at ss_cold named low-threshold DN switches as its
       lead, a device outside the specification's list.
     - The next attempt stays within nfet_01v8 and pfet_01v8: the DN pair in
       its own p-well with its body tied to ydn, or lock at a lower vctrl at
       ss_cold.
     - trim over 20 samples at ss_cold, recorded by make corners (pending,
       trim_drift).
   * - D5
     - minor
     - The crossings configuration sat in signoff/, where CI runs every
       configuration whole, and run whole it would repeat every bench at six
       more corners.
     - It moved to scripts/crossings.toml, beside the script of make
       corners that reads it.
     - CI runs every configuration in signoff/. make corners.
   * - E1
     - serious
     - A model comparison inside loop_word would add its own tables and model
       run to CI's critical path and push loop_word past 110 minutes on a
       slow host.
     - loop_word gains nothing. The model is compared with loop_start's
       six-cycle start in CI, and with loop_word's step once, outside CI.
     - loop_start's model_agreement row at every corner; CI's time.
   * - E2
     - serious
     - Tables from 0.2 V to vdda - 0.2 V with a model that stops outside
       them cannot run the start from vctrl = 0, a clock loss or the
       power-up.
     - Tables from 0 V to vdda with f = 0 where the ring stops. The model
       stops only outside 0 V to vdda. The power-up starts at ena's release
       at the level that the bench's own bias simulation gives.
     - model bench at every corner.
   * - E3
     - serious
     - A logic bench with no_corners cannot simulate the model's tables.
     - The logic bench's rows stand at tt alone and it simulates its own
       tables there. no_corners stays with the flow.
     - logic bench (pending).
   * - E4
     - serious
     - Output phase within 2 degrees read as the first entry reads lock
       during pull-in, and read as the last exit in a 20 us run it can
       never fail.
     - Lock is the last time that fb minus ref, less its final value,
       exceeds 21.8 ps. The final value is the mean over the last 5 us of a
       run of at least 40 us, whose spread there must stay within 0.5
       degree.
     - model bench; tests/test_settling.py.
   * - E5
     - serious
     - The new measurement code had no tests, and a picker of the largest
       error rather than the largest size reads +0.3 degree while a step
       sits at -1.7.
     - Short tests with a known 2 degree error, ref and fb swapped, the
       worst placed first and last with its sign, and empty, truncated or
       garbled logs.
     - pytest in CI (tests/test_settling.py, tests/test_margin.py). The
       flow report cases come with the flow (pending).
   * - E6
     - minor
     - The flow would time vco_clk at a figure typed in from an old run.
     - vco_clk at 650 MHz, the limit of the vco_fmax row.
     - flow bench (pending).
   * - E7
     - minor
     - Halving the V-to-I resistor would not move the margin, so a fault
       built on it would not be caught.
     - The model's circuit fault moves the margin. C2 a decade high left
       the loop ringing at ss_cold, so the bench failed where its row
       should, and the fault is the filter resistor at half its length
       (about 44 degrees).
     - tests/faults/filter_r_half.patch, rerun at every corner.

The built macro was then read from its circuits, benches, model and records,
with a clean-clone CI run on a slow host, the model run on steps that its
sweep never makes, and a draw of the trim over mismatch with another seed,
which gave the cases F1 to F10. The fixes of F2, F3 and F10 are not built,
and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - serious
     - In a clean-clone CI run on a slow host (75.5 minutes) the logic bench
       and the flow ran past their 4 and 3 minutes, which came from a fast
       host's 151 and 95 s. They gave no value, and the logic fault then
       counted as not caught.
     - Every bench's minutes is at least 1.5 times its time on a slow host,
       or 5.25 times (3.5 times 1.5) its time on a fast host where no
       slow-host time is recorded, and at most 110. Each names the time and
       run that it comes from. loop_word stays at 110, below 1.5 times its
       84 minutes on the slow host.
     - The minutes of signoff/phaseloop.toml and signoff/core.toml, listed in
       the design notes (Bench repairs and time budgets). No clean-clone CI
       has run on a slow host with them yet.
   * - F2
     - serious
     - The model's pump current follows vctrl at once, while on transistors
       the UP current takes 40 to 100 ns to follow a vctrl step through the
       V-to-I and its mirrors. On loop_word's 184 ns step at tt the model's
       PFD error runs 4 to 12 ns from the transistors' in the first eight
       cycles, and on a 63-count step the other way at ss_cold it reads a
       third of their error 8 us after the change and never slips the cycle
       that they slip. The worst-corner word error is read low.
     - Not built. The pump current is to follow vctrl through the reference
       path's response, fitted by the model bench from a transient at the
       corner.
     - None yet. Planned: model_step_difference_ns in loop_word, at most
       1 ns, and the step the other way at tt and ss_cold in make corners.
   * - F3
     - minor
     - The filter table gives C2 = 2.72 pF at tt, while the vctrl node with
       the pump's output, the V-to-I input and its wire holds 2.92 pF.
     - Not built. C2 is to be measured with the filter's real loads.
     - None yet (model bench tables).
   * - F4
     - serious
     - A die trimmed at 27 C and 1.8 V leaves its channel up to 62 ps
       (5.7 degrees, one phase step) from its neighbours at ss_cold, 8 of 20
       mismatch samples outside 20 ps, and a draw with another seed alike.
       The specification's mismatch row is at tt, so no row caught it.
     - The DN steering pair is 1/2 instead of 1/0.15, which cuts its
       threshold spread 3.7 times. It cannot be kept in triode at cpout
       0.89 V and -40 C with the listed devices.
     - Project rows spo_trimmed_mismatch_cold (met) and
       spo_trimmed_mismatch_hot (one sample 0.3 ps outside 20 ps, pending),
       20 samples each at ss_cold and ff_hot on the extracted core, from the
       trim bench (design notes, Trimmed offset at the ends of the range).
   * - F5
     - minor
     - The loop crosses over at 526 to 732 kHz (fref/8 to fref/7), so half a
       reference period of sampling delay leaves 37 to 45 degrees against 63
       continuous. The binding row is met on the continuous margin, and the
       sampled model already carries the delay in lock_time and word_error.
     - None in this round.
     - sampled_margin_deg, printed by the model bench at every corner.
   * - F6
     - serious
     - pfd_rearm's rows count two ref edges and time UP from the second.
       With the word 0 load removed from the deck the two edges still come,
       200 ns apart, and both rows pass, so the case that the bench exists
       for could vanish unnoticed.
     - The spacing of the two ref edges is a row of its own,
       pfd_rearm_spacing_ns, 3.125 ns within 0.05 ns.
     - pfd_rearm at every corner. A copy of the deck without the word 0 load
       meets the two old rows and misses the new one at 200.0 ns (design
       notes, Bench repairs and time budgets).
   * - F7
     - serious
     - Over 20 mismatch samples of the extracted core at ss_cold, 5 samples
       failed their operating point, ngspice fell back to a transient
       operating point and vctrl started at 0.655 to 0.728 V instead of the
       locked 0.87 to 0.91 V. Their trimmed offsets were still counted.
     - The trim bench fails a sample whose log shows a transient operating
       point or whose vctrl at the first time point is off its locked value
       by more than 1 mV, and the operating point is made to converge so
       that every sample runs.
     - trim at every corner and the mismatch rows spo_trimmed_mismatch,
       spo_trimmed_mismatch_cold and spo_trimmed_mismatch_hot.
   * - F8
     - minor
     - The trim search assumed that the charge falls as the code rises and
       that its zero lies inside the code range. A die beyond the reach, or
       pins wired in the wrong order, got an end code with no word of it.
     - The search checks the sign of the charge at both ends, reports a die
       out of reach with its best code and residual, and fails on the wrong
       direction.
     - tests/test_trim.py on a synthetic charge with a known zero, reversed,
       and beyond each end.
   * - F9
     - minor
     - loop_start corrected the placement of its start once and then went
       on even when the first PFD error was still not 2 ns within 0.1 ns,
       so six_cycle_error could come from another start.
     - The bench fails (non-zero exit) when its second start run still
       misses 2 ns by 0.1 ns or more.
     - loop_start at every corner. tests/test_loop.py runs the placement on
       a synthetic loop: placed at once, fb late, fb early, missed twice,
       and no first error.
   * - F10
     - serious
     - The production trim runs on a bench that drives ref and fb with
       coincident edges and holds vctrl. On a die ref and fb come from the
       logic, which has no mode that makes them coincident, and the pump
       drives the filter, so the net charge shows only as a drift of vctrl
       and of the frequency at out. A die cannot be trimmed as specified
       through the macro's own pins.
     - Not built. A trim mode (for example fb taken from ref's clock gate
       through a path matched to the divider's last flop, with the sign of
       the charge read from the drift of the output frequency) is planned as
       work of its own after the array.
     - None. Planned: the trim through the macro's own pins, on the whole
       loop in transistors.
   * - F11
     - minor
     - The datasheet gave its quoted run as SIGNOFF PASS for both
       configurations, and the README and datasheet did not say that the
       trim's offsets are charge per cycle over reference current.
     - Documents corrected.
     - None.
