# Design notes

Each design failure met while building the macro, with its cause and fix.

## Logic

- Two Icarus instances in one ngspice run crashed it ("This VVP simulation has already run"). Both logic blocks now sit under one top module, phaseloop_logic, in a single d_cosim instance.
- Icarus printed "time reversal" errors about five times a microsecond with 10 ps bridge and d_cosim delays, and any such error voids a run. The input bridges now take 1 ps and d_cosim 100 ps, after which no run showed the error.
- The reference edge came one count late, since the comparison against L_in was retimed. The channel now compares against L_in - 1 and loads it one count before the wrap, which keeps the two edges of word 13 to 0.
- A 6-bit LFSR divider with registered decodes had -1.15 ns of setup slack at 650 MHz at ss_n40C_1v60 (flop alone 1.1 ns of the 1.54 ns period). It was replaced by a Johnson ring with at most one gate between flops.
- Short en gaps left a broken ring pattern and gave short fb periods. The whole ring is now cleared while en is low.
- The ring clear made a fanout-27 net with -0.41 ns of slack. The enable now runs down a four-tap delay line, each tap driving at most eight loads.
- The multiply by 59 straight from the word pins into a register had -0.85 ns of slack at 320 MHz. The word is now captured first and multiplied in its own cycle.
- `$isunknown` in Icarus 13 reported unknowns on a concatenation of known nets. The reset test compares the XOR of the outputs against x with `===`.
- The bridges switch at the first accepted analog time point past their threshold, without interpolation, so an edge into the logic can be late by one time step. The whole-loop benches limit the step to 10 ps, which puts fb within a few picoseconds.
- For word 13 to 0 the bench-only retime flop for ref, sampling on the falling clk320 edge, merged the two edges one count apart into one pulse, and the product's own last stage was never simulated. ref is now clk320 through the kit's clock gate sky130_fd_sc_hd__dlclkp_1, enabled by a registered compare one count ahead (L_in - 2, with the new target taken two counts before the wrap), fb comes straight from a kit sky130_fd_sc_hd__dfrtp_1, and the decks simulate both cells as transistors behind the d_cosim top.
- With rst_n held low from the start, Icarus never reset the idle counter, since d_cosim sets its inputs to 0 before any always block waits, and no ref edge came. rst_n is now low at the operating point, which holds the divider's kit flop reset, and rises for 0.2 ns before it falls again, so Icarus sees a falling edge.
- An op before the tran in the same ngspice run left the tran without its logic ("This VVP simulation has already run"). A deck with d_cosim runs one analysis and reads the operating point from the tran's first point.
- With the kit's functional flop model at UNIT_DELAY #1, fb was still unknown 1 ns into a reset in tb_reset. The Icarus tests define it as #0.1.
- In pfd_rearm's control section `>` was read as output redirection and wrote files named after its right-hand side. Comparisons there use gt and lt.
- In the first run of the flow bench the divider missed setup at ss_n40C_1v60 by 0.148 ns on every path from a run flop (the enable delay line) through a ring stage's AND gate. The run flops carry a reset, and with eight loads each took 0.917 ns from clock to output, so with the AND gate (0.418 ns) and the setup (0.351 ns) the path needed 1.686 ns of the 1.538 ns period. The kit's dfrtp_4 was slower there, and the flow could not repair it. Each group's AND gates now hang on a copy of its run flop without reset (gate), which takes the same input, so the ring steps exactly as before. The run flops keep their reset and hold fb_d low until the gates and the ring are known. The worst slack is then 0.113 ns, setup at ss_n40C_1v60 (`signoff sim signoff/phaseloop.toml flow`, commit 30710db with the change).
- With the kit's full adders the word multiply missed setup at ss_n40C_1v60 by 0.43 ns. The flow maps the adder to plain gates (ADDER_MAP_FILE left empty, as in the stock gcd design), which closes the clk320 domain with about 0.36 ns to spare.
- With the output stage (the clock gate for ref and the divider's last flop) under dont_touch from the start, the tree builder stopped with ODB-0370, since it could not connect their clock pins. The two cells are released for clock tree synthesis and held again after it, and the stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING) and run in POST_CTS_TCL once they are held. Their nets are held throughout.

The logic bench at tt was run once more outside CI with the model's largest step halved from 3.125 to 1.5625 ns (`signoff sim signoff/phaseloop.toml logic --corner tt` on a copy of commit ae796a7 with step_ns passed to the model). The tables' own steps are those of the model bench's record under Loop model and its tables.

| Model step | failures | reset_unknowns | worst_phase_deg | CPU time (s) |
|---|---|---|---|---|
| 3.125 ns, as in CI | 0 | 0 | 0.016931 | 148 |
| 1.5625 ns | 0 | 0 | 0.017889 | 189 |

The planted fault tests/faults/word_at_once.patch, applied to a copy of the same commit, gave failures = 280 in the same run.

## Bias, VCO and loop filter

- The first VCO mirror pfets needed 1.3 V of Vsg at ss_cold, where the pfet threshold is 1.0 to 1.15 V. The V-to-I went into triode and the VCO stopped at 150 MHz. The mirror pfets are now W/L 48 at L = 0.25.
- A series-pfet current ceiling with a replica V-to-I was too soft at ss_cold. The ceiling is now a series nfet in the V-to-I branch whose gate sits at two stacked Vgs, which tracks threshold and resistor. f at vctrl = vdda is 429 to 599 MHz over the corners.
- With a W/L 8 V-to-I nfet the VCO locked at 1.08 V at ss_cold, above the pump's range. W/L 24 brings lock to 0.72 to 0.90 V.
- The Kvco spread was 1.75 from ss_cold to ff_hot, because the starving nodes inside each stage, held at the rails, add charge that bends f(I). The starving device and the switch then shared one drain diffusion of 0.3 um2, which gave 1.60, but no folding of a 24 um device gives that drain.
- Every MOS in bias, vco and loop_filter now carries the junction areas of a stated folding (fingers of at most 4 or 5 um, 0.29 um diffusions, the inner ones shared). The ring's starving pfet is six fingers of 4 um, and its drain node carries 4.06 um2. The ring got slightly faster and the Kvco spread is 1.65 (loop_start at each corner: vco_fmax 569, 434 and 619 MHz, Kvco 1.14, 0.83 and 1.38 GHz/V at tt, ss_cold and ff_hot).
- Scaling the V-to-I and its mirrors up four times for jitter shifted the L = 0.25 mirror ratios and took Kvco at ss_cold to 0.75 GHz/V. It was reverted, so the jitter stretch row stays unmet.
- Precharge through transmission gates into vctrl was too slow at ss_cold (body effect, pfet off at 0.73 V). The divider now taps C1 directly and is switched at both ends.
- Minimum-length precharge switches leaked 0.3 uA into C1 at ff_hot, about 6 ns of static offset. They are now L = 1 (nfet) and L = 0.5 (pfet), 0.04 nA.
- A pfet switch at L = 1 lost the precharge ratio at low supply on the slow ramp. L = 0.5 keeps it.
- A plain inverter on the power-on timing capacitor let ena rise at 1.0 V of supply with 21% precharge error, and the detector glitched on the fast ramp. The detector now compares the supply against two stacked Vgs, holds its output with 0.2 pF during the ramp and has hysteresis.
- A 0.42/20 pfet falls in a model bin with a negative Pclm at ss, which stops ngspice. It is now 0.5/16.
- The first power-on detector came out of the DC operating point half switched (ena at 0.82 V), so the whole loop started with the precharge partly on and lost 1.3 ns in six cycles. The operating point now gives ena = en.
- Noise referred to vctrl through the rolled-off bias lines grows without limit at high frequency in vco_noise. The bench divides the output noise by the low-frequency gain instead.
- The power-on detector releases ena on the 100 us ramp at 1.01 V (ff at 1.62 V and 85 C) to 1.52 V (ss_cold), because two stacked Vgs against a weak load switch softly and fall steeply with temperature. A detector that compares two equal resistor branches, one into a unit nfet diode and one into 24 units over a degeneration resistor, balances at vdda = Vgs + (R1/Rs) dVgs, where the falling Vgs and the rising dVgs nearly cancel over temperature. With a matched pair tripping at that point (about 90 mV of hysteresis) it released ena at 1.26 to 1.37 V over every corner and crossing in bias_startup, for about 11 uA more bias current, and its timer needed a 1/2 charging pfet to keep the fast-ramp precharge. Beside the pump, though, the DC sweeps of cp_compliance failed gmin and source stepping at most points, and at tt and ss_cold one point landed on a wrong solution (pump_match read 15%). Nodesets on the detector's nodes mended tt but not ss_cold, and the whole-loop probe hung in its operating point until ready was set by .ic. The detector was taken out again.
- Released at 1.25 V at ss_cold, the precharge pfet of the filter saw too little gate drive and the slow-ramp precharge error reached -4.4%. It is now w = 200 at l = 0.5, which also helps the present detector at its lowest release. At w = 300 its gate coupling lifted ena to 10% of a 0.54 V supply.
- bias_startup printed a settle time of 0.00045 us at ff_1v62_85, which signoff takes as missing a prefix. Settle times are rounded to the bench's 10 ns.
- A threshold of one Vgs plus a drop taken from the beta multiplier's own current could not work. The bias reaches its current only between 1.3 and 1.4 V of supply (81% of it at 1.3 V at ss_cold), while a resistor branch into an nfet diode conducts from one Vgs. In a DC sweep of the bias alone at ss_cold, a 520 kOhm branch carried 0.28 uA at 0.8 V against 0.3 nA in the bias copy, and it stayed ahead all the way to 2 V, so the comparison read a high supply from 0.8 V on. A reference taken from the bias also reads zero before the bias starts, which looks like a high supply too. The detector therefore has a reference of its own, one resistor branch against a degenerated 16:1 pair.
- The first cut of that detector took det high as ready, held it low through an inverter on a grounded timing cap until the timer ran out, and buffered it with two inverters. It released ena at 1.35 to 1.39 V, but cp_compliance at tt read pump_match 15.0%, with dynamic gmin stepping failing at 86 of its 184 operating points and source stepping at 24, in 328 s of CPU against 97 s (`signoff sim signoff/phaseloop.toml cp_compliance --corner tt`). The old detector, or none, also needs gmin stepping at every point, but every one of them completes. gmin stepping pulls the weak nodes to ground, and there the timer read as running and det as below the trip, so ena started low and the pump was switched on partway through the stepping. The old det sat low when ready, so it never showed this. The timing cap now hangs from vdda and a bias copy drains it, so tmr is 0 once the timer has run out, and det pulls x down through an nfet, with x driving the ready inverter. Every weak node is then low in the ready state. The resistor-branch detector above most likely failed the same way, since its det was pulled up by a pfet mirror whose gate gmin pulls low.
- In that first cut ena rose with the supply in the first 0.5 us of the fast ramp at ss_cold, and bias_startup read precharge_error_fast_pct = -99.9, because below about 0.8 V no device conducts and the nodes of the inverter chain split the supply by their capacitances. x is now held up by 0.2 pF to vdda, as the old det was. ena still reaches 0.161 V at 0.79 V of supply there, against the 0.162 V at which the bench takes ena as rising, exactly as with the old detector. That comes from the gate of the filter's precharge pfet and the output stage, which the detector does not change.
- Hysteresis taken as extra current in the detector's pfet mirror moved the falling trip far too much (down to 1.0 V at tt with an eighth of the mirror current), and a long 0.5/4 pfet gave 2 to 60 mV over tt, ss_cold and ff_hot. Near the trip the difference of the detector's two currents grows only slowly with the supply, so a small added current moves the trip a long way. The hysteresis now comes from a pfet that shorts the top 45 kOhm of R once ready, which gives 34 to 41 mV at every corner and crossing in DC sweeps of the bias up and down. bias_startup also ramps the supply down at the slow ramp's rate in a second transient and prints drop_v, where ena falls again. It is 1.243 to 1.299 V over the corners and crossings, 79 to 95 mV below the release, since on a ramp the weak load of x adds its own delay.
- With these changes the detector releases ena on the 100 us ramp at 1.337 to 1.378 V over tt, ss_cold, ff_hot and the six crossings of scripts/crossings.toml (`signoff sim signoff/phaseloop.toml bias_startup --corner X`, and scripts/crossings.toml for the crossings). Its trip is Vgs + 2 (R/Rs) dVgs, where the falling Vgs and the rising dVgs nearly cancel over temperature. It adds 4.1 uA at tt (3.0 and 5.3 uA at ss_cold and ff_hot), and the bias reaches 93% of its current at ss_cold by the time ena rises.
- Under mismatch the detector with 4/0.5 mirror pfets and 4/1 nfet units released ena on the slow ramp at 1.208 to 1.514 V at ff_hot (sigma 84 mV), and in 4 of 20 samples at ss_cold ena never rose at 1.62 V (`signoff sim signoff/phaseloop.toml bias_startup --corner X --samples 20`). We shifted one threshold at a time by 10 mV with a source in series with its gate, in DC sweeps of the bias alone at tt. The trip moved by -138 mV for XMPD, +162 mV for XMPM, -176 mV for XMDC, +136 mV for XMDA and only +56 mV for XMDB. A ratio error in either mirror scales the PTAT current that the balance needs, by about (1 + 1/ln N) times the error, so it moves the trip by about 0.75 V per unit of error, while an offset of dVgs goes in through 2 R/Rs alone. With the kit's matching constants one sigma was worth about 60 mV for each pfet and 23 to 30 mV for XMDA and XMDC. A second stacked dVgs or a larger unit ratio would lower the 2 R/Rs part, which only XMDB sees, and leave the mirror terms as they were. Note that ngspice draws one threshold for all units of an m= device, so XMDA and XMDB are simulated with the sigma of a single unit, which is pessimistic.
- Mirror pfets of 4/4 (W/L 1) cut the spread to a sigma of 29 mV at tt in those DC sweeps, but at ss_cold sc sat at 0.09 V at the trip, so XMDC left saturation and the lower half of the samples tripped where the headroom ran out, with 6 to 24 mV of DC hysteresis. The pfets are now 24/3, W/L 8 as before with 36 times the area, and the nfet units 8/2, which leaves a sigma of 26 mV at tt and 23 mV at ss_cold in the same sweeps. One sigma of threshold is then worth about 11 mV of trip for each pfet and 16 mV for XMDC, the largest share left.
- With 16 units of 8/2 in XMDB, det lagged on the ramps. bias_startup read release_v 1.338 V and drop_v 1.197 V at tt, a hysteresis of 142 mV (170 mV at ss_cold), against 88 and 95 mV before. The doubled drain of XMDB on det is charged by a current difference that grows only slowly past the trip. XMDB is now eight units (ln 8 of dVgs, Rs 116 kOhm for the same trip), which gives 109 to 131 mV. Scaling R and Rs down by 1.5 gave about 100 mV for 2 uA more at tt, but it raised the release at ff_hot to 1.41 V, so it was not taken.
- bias_startup took the release from one copy of the bias and the drop from another, so under mismatch hysteresis_mv compared two different draws (-135 to 345 mV at ff_hot). The slow-ramp copy now also gives drop_v in the second transient.
- The detector as built releases ena at 1.316 to 1.379 V over tt, ss_cold, ff_hot and the six crossings, with drop_v 1.184 to 1.270 V and 101 to 131 mV of hysteresis (`signoff sim signoff/phaseloop.toml bias_startup --corner X`, and scripts/crossings.toml, commit f012390). It draws 0.1 uA more than the detector of the last entry at tt (operating point of the bias alone). Over 20 mismatch samples ena rose at the steady supply in every sample, and the release and drop were as below. cp_compliance at tt still reads pump_match 0.047194% and pfd_rearm at ss_cold 0.6374 ns.

| Corner | release_v (V) | sigma (mV) | drop_v (V) | hysteresis_mv |
|---|---|---|---|---|
| tt | 1.266 to 1.385 | 34 | 1.144 to 1.272 | 113 to 122 |
| ss_cold | 1.252 to 1.361 | 31 | 1.088 to 1.239 | 121 to 164 |
| ff_hot | 1.305 to 1.423 | 33 | 1.196 to 1.313 | 108 to 110 |

- One ss_cold sample read precharge_error_fast_pct = -99.9, because the bump that the precharge pfet's gate and the output stage put on ena at 0.80 V of supply reached 0.162 V, the 10% at which the bench reads the precharge. The real rise came at 4.9 us as in the other samples. That bump was 0.161 V with nominal devices before this change as well. It stays far below any threshold and turns nothing on, so the bench now reads the precharge where ena last rises through 10%. Over 20 samples at ss_cold the fast-ramp precharge error is then -0.53 to 0.15% and release_v 1.252 to 1.361 V (`signoff sim signoff/phaseloop.toml bias_startup --corner ss_cold --samples 20`).
- Rerun at half its 20 ns largest step, bias_startup at tt read settle_us = 99.1 against 0.1, because the trapezoidal rule rang point to point on the 1 Ohm supply node of the fast-ramp copy (plus and minus 50 uV) and swung its bias current by 6% until the slow ramp's last breakpoint at 101 us. The bench now integrates with gear. At 20 and 10 ns it then reads release_v 1.33981 and 1.33973 V, drop_v 1.22478 and 1.22477 V, settle_us 0 and 0, and precharge errors of 0.42 and 0.42% (fast ramp) and 0.58 and 0.42% (slow ramp), from its own deck run directly in ngspice at tt.

## PFD and charge pump

- With four long-channel delay inverters the PFD's reset overlap was 1.6 ns at ss_cold. Two inverters at L = 0.45 give 0.60, 0.82 and 0.50 ns at tt, ss_cold and ff_hot.
- The pump's pfet mirror sat in deep triode (Vsd 15 mV), because pfet_01v8 has a threshold of 1.0 to 1.2 V at L of 1 um and more. The vbp diode is now 0.42/1.5.
- With the cascode gates taken from the pump's own mirrors the pump had a zero-current state, seen at ff_hot. The cascode gates now come from ibuf.
- An nfet input pair in the dummy-branch buffer cannot follow 0.5 V at ss_cold, and long pfets need 1.2 to 1.3 V of Vsg there. The buffer has nfet and pfet pairs in parallel, the pfet pair at L = 0.18 (Vsg 0.76 V at ss_cold).
- A one-stage buffer with about 30 dB of gain left the dummy node 10 to 28 mV off cpout. Two stages bring it within 5.5 mV.
- The first Miller compensation (0.5 pF, about 10 kOhm) gave 42 degrees. 1 pF with about 20 kOhm, its zero in the left half plane, gives 90 degrees or more.
- The trim step from code 7 to 8 was 2.6 times the others, because segments of different width run at different current density. Every segment is now built from identical 1.15/8 units, and the steps are 0.96 to 1.14%.
- The charge per cycle followed the time step (-0.46 fC against -0.075 fC converged). The trim deck runs at reltol = 1e-4.
- The reference VCO's ring took 70% of each trim transient. The charge is measured over one whole cycle after the first edge, with a 0.2% tuning tolerance, which puts one simulation at 25 to 30 s.
- With minimum gates the UP and DN paths of the PFD differed by up to 25 ps, and the untrimmed offset reached 49 ps. Gates three times wider cut the difference to 9 ps or less.
- Vectors of the cp_compliance search defined while an analysis plot was current vanished with that plot. They are now defined before the first analysis.
- Rerunning a saved trim deck in batch gives another mismatch draw than the trim itself, so the trim drives one interactive ngspice process (alterparam, reset, then option temp, which reset clears) for the whole search and the measurement.
- The UP units and the pfet reference had -34 mV of saturation margin at ss_cold over cpout 0.5 to 1.1 V, so they were in triode at -40 C and 1.62 V and the pump changed regime between the trim conditions and the corner. The plain vbp diode spread by about 300 mV over corners, and no size of it fixed that. vbp now comes from a cascode replica at the units' current density standing on a triode pfet, so it follows their Vdsat. The units keep 75, 165 and 242 mV at ss_cold, tt and ff_hot, UP minus DN moves by 1 nA from the trim conditions to ss_cold, and the nominal trimmed offset at ss_cold went from 16.9 to 8.9 ps (`signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 0`).
- Trim segments of 1% and 2% drawn as narrower devices of the unit's length lost current to the narrow-width effect, and their steps moved from 0.8 to 1.3% over the process corners. They are now four and two 4% units in series, and the steps are 0.96 to 1.11% at tt, ss, ff, sf and fs.
- The trim bench read UP minus DN 30 to 40 ns after one switch turned on and found 300 to 600 nA that was not there. With one switch on, the other branch pulls the dummy node to about 0.04 V, which kicks vbn and iref for about 250 ns. The currents are now read from 280 to 300 ns.
- The dummy node's offset, read from an operating point, came out at 218 mV at ss_cold, because the PFD's flops had latched there. It is now read in the quiet part of the measured cycle.
- With mismatch the untrimmed offset spread by -42 to 70 ps over 20 samples at tt (sigma 30 ps, against 35 ps at 3 sigma), and one sample ran past the trim range. The steering switches are saturated at lock (XMSUP: Vsd 0.23 V against a Vdsat of 0.18 V at tt), so yup sits a threshold above the gate of whichever switch is on, and every steer moves yup by the pair's threshold mismatch and puts C(yup) times that into the output. Shifting one switch by one sigma of threshold moved the offset by 28 to 31 ps with the 40/2 UP cascode. The UP cascodes are now 10/0.5, which cuts C(yup) about four times, and the UP switches 4/0.15, near the least product of node capacitance and threshold spread. One sigma of an UP switch is now worth 8 to 10 ps, and 20 samples at tt spread the untrimmed offset from -17 to 32 ps (sigma 15 ps) and the trimmed one from -3.0 to 1.3 ps (`signoff sim signoff/phaseloop.toml trim --corner tt`, schematic).
- Switches moved to the mirror side, with one cascode per branch, left the off branch's cascode source floating, and its tail current of tens of nA lasted the whole cycle (-401 ps of offset at tt). That arrangement was dropped.
- UP switches at 2/0.3 dropped about 125 mV at cpout 1.1 V and put the UP cascode in triode at ff, 1.62 V and 85 C. DN switches at 2/0.15 cut the DN pair's share of the ss_cold spread but added 5 to 6 ps of nominal drift to ss_cold, so both stayed as they were.
- Two trim samples read -1718 and -1626 ps, because the operating point had latched the PFD with UP on, which collapsed the dummy node for 200 ns. The trim bench now holds the PFD's enable low through the operating point and releases it 4 ns before the first edge.
- At ss with low R and C, vbp sits near 0.15 V and XMBPN, which sinks the replica's current, was in triode by 8 mV. A smaller replica drop (XMBPX 1.8/4) gives it 55 mV and leaves the UP units 56 mV at ss_cold.
- cp_buffer cut the buffer's feedback wire inside its own copy of the pump's two halves, which the drawn pump no longer has. The bench now takes the loop gain from the closed loop, A = H / (1 - H) with H the response of the dummy node to cpout, since the feedback is a plain wire. On the schematic at tt the cut loop gave 92.3 degrees and the closed loop 95.9.
- cp_compliance searched for the locked vctrl on the loaded VCO inside its own deck, and then swept the pump with the ring still in the circuit. Its DC sweeps now run in a deck that holds only the V-to-I cell (vco_vtoi) at the vctrl that the shared tuning search finds, which also takes it from 32 to about 36 s with the search. The trim and cp_buffer decks use vco_vtoi too, and one trim simulation at tt went from 72 to 44 s of CPU on the extracted core.

## Drawn core

- The first LVS runs of the pfd failed on the script's own retyping of the flop (the aoi21's output taken as q, master and masterb swapped in the two NOR gates). The script was corrected until LVS matched.
- Magic's `load pfd` read an old pfd.mag from the working folder, so a new drawing was painted over the previous one and shorted q to qb. The script deletes pfd.mag and pfd.gds first.
- Drawn with each device in its own slot and one metal2 track per net, the pfd took 2731 um2 with 330 fF of wiring, and its reset overlap rose to 1.12 ns at tt. Pairing a pfet and an nfet in one slot and packing the tracks gave 994 um2 and 201 fF.
- Extracted, the reset overlap was still 1.23 ns at ss_cold against the 1.0 ns budget, because the schematic carries no wire loads inside the pfd (14 fF on rst and 12.8 fF on qup once drawn). The two delay inverters went from L = 0.45 to 0.25, which gives 0.62, 0.87 and 0.49 ns at tt, ss_cold and ff_hot on the extracted pfd (`signoff sim signoff/core.toml pfd_overlap --corner X`).
- The first drawing of charge_pump stopped with "wrong # args", because the script's procedure for the pfd's output stage was named split and hid Tcl's own split, which Magic's device generator calls. It is now output_stage.
- Finger counts came out as 0 for w = 1 and l = 1, since Tcl divides integers as integers. Every such division in the script is now in floating point.
- The first LVS of charge_pump left the Miller capacitor's top plate open. A 0.28 um via3 is below Magic's 0.32 um minimum and got no cut in the GDS. The vias are now 0.26, 0.28 and 0.32 um (via1 to via3), on 0.5 um pads for metal3's minimum area.
- via2 may not sit under the MIM's top plate (capm.8), so the dummy net lands on the bottom plate's margin beside it.
- With 20 um rows some diffusion lay more than 15 um from a tap (LU.2, LU.3). Rows are now 10 um high, with fingers of at most 10 um.
- With both cells extracted the nominal trimmed offset at ss_cold is 15.3 ps, against 10.1 ps on the schematic, so the 10 ps design target is missed there (`make check` run of commit ec5db7c). The trim leaves 1.8 ps at 27 C and 1.8 V, and the DN pulse at the switch gates is 15 ps wider than the UP pulse there and 37 ps wider at ss_cold, while UP minus DN current moves by only 1 nA. The drift is timing. upb comes through three inverters and dn through a transmission gate and two inverters in pfd_split, so their edges follow the pfet to nfet strength ratio differently over temperature. The cure is UP and DN paths of equal structure to the switch gates, built in the next entry.
- The third attempt at the drift rebuilt pfd_split from inverters only. At 27 C and 1.8 V yup sits near 1.03 V and ydn near 0.75 V, so neither steering pair conducts where its gates cross near half supply, and each pump's charge runs from its dummy switch turning off to its output switch turning off: UP from up rising to upb rising, DN from dnb falling to dn falling. Each window therefore takes one edge from each side of a split, and UP against DN depends only on the mean delay of a rising and a falling edge through each side. The transmission gate that stood for an inverter on the true side did not follow an inverter's mean delay into the cold. The true side now has two inverters in its place, a1 on the complement side carries a drive's gate load (pfd_load) so that both sides have the same mean delay, and up, upb, dn and dnb each carry one UP and one DN switch gate (XMLUP, XMLUPB, XMLDN, XMLDNB in charge_pump). We judged the candidates on a copy of the extracted trim deck at code 8, by the offset at ss_cold less 1.07 times the offset at 27 C and 1.8 V, which is the trimmed offset of a trim without steps. It was 13.4 ps for the old split, -6.9 ps with out forced to vdda - outb, 7.5 ps with the two inverters alone, and -2.7, 1.8 and 1.5 ps with a 4/2 load on a1, a 6/3 load, and the 6/3 load with the switch gate loads. The nominal trimmed offset is now 1.1, 5.4 and 3.8 ps at tt, ss_cold and ff_hot (`signoff sim signoff/phaseloop.toml trim --corner X --samples 0`, commit 83f9c52). The trim bench printed upb against dn at half supply, which no longer describes the windows (DN read 34 ps wider than UP at the trim conditions and 66 ps at ss_cold while the offset moved by 3 ps). It now prints each window as the time with out high and outb low in its own split: 707.8 ps for UP and 709.6 ps for DN at the trim conditions, and 873.0 and 875.3 ps at ss_cold (`signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 0`), so the timing moves by 0.5 ps between them.
- Taking the true side from the flop's qb through three inverters, which gives both sides the same structure, left the two sides 130 to 190 ps apart, since qb leads q at the set and lags it at the reset. The UP pair was then off for 180 ps at each edge and yup rose to 1.29 V at ss_cold, and without the weak latch the drift was 9.7 ps. That arrangement was dropped.
- With the switch gate loads drawn after the four switches, the tracks of dn and upb grew, dn coupled 0.64 fF to vbp against 0.04 fF on dnb, and every DN edge kicked the UP cascode's gate. The untrimmed offset read 278 ps at tt. Each gate net now spans two neighbouring slots with its load, and dn, dnb, up and upb couple 0.22 to 0.24 fF each to vbp.
- Over 20 mismatch samples the trimmed offset at ss_cold still spreads from -35.2 to 34.4 ps, 8 samples outside 20 ps (`signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 20`, commit 83f9c52), so the mismatch target is missed there. At ff_hot the 20 samples lie from 0.7 to 13.6 ps (the same command at ff_hot). The bench's split shows no clear cause. From the trim conditions to ss_cold the DN pulse grows 16 to 42 ps wider against UP, the dummy node's offset moves by 1.6 to 5.0 mV and UP minus DN moves by -119 to 26 nA, none of them in step with the drift. We reran four samples (seeds 9, 11, 12 and 19, which drifted by 28 to 34 ps either way) in batch, which gave their untrimmed offsets within 3 ps of the bench's, with the mismatch of chosen devices switched off through a copy of the FET models with MC_MM_SWITCH at 0. Their drift stayed without the mismatch of the pfd and of the bench's input buffers, and of the dummy-branch buffer too, fell to 1 to 11 ps without the DN switches' mismatch, and to 1.3 to 4.5 ps without the mismatch of all four switches. The DN switches cause the spread. At 27 C and 1.8 V they are in triode, with ydn 58 mV below cpout, and ydn follows the drain of the switch that is on. At ss_cold the gate drive above cpout is about one threshold, ydn sits 270 mV below cpout (0.62 V against 0.89 V), the switch that is on is near saturation, and ydn follows its gate, so the pair's threshold mismatch moves ydn at every steer. The trim at 27 C never sees that charge. DN switches of 4/0.15 with a 4/0.5 DN cascode moved the nominal drift to -14.6 ps and left two of the four samples at -32 and -37 ps, the smaller cascode alone gave -11.4 ps and -33 and -35 ps, and the 4/0.15 switches alone -2.2 ps and -23 and -21 ps on seeds 11 and 12 (-25 and -27 ps before). Low-threshold switches (nfet_01v8_lvt) at 1/0.15 keep ydn 170 mV below cpout at ss_cold, took the nominal drift to -1.2 ps and two of the four samples from 34 and 28 ps to 0.4 and -3.2 ps, but left the other two at -16 and -21 ps. At 4/0.15 the four samples drifted by -14.5 to -20 ps against -9.8 ps with nominal devices, so the spread closed to about 10 ps, but the split's balance would have to be set again around them. Low-threshold switches need an lvtn implant in the drawing, and nfet_01v8_lvt is not among the devices that the specification allows, so they were not built. The next attempt stays within nfet_01v8 and pfet_01v8. The pair is in triode only while cpout lies below vdda less its threshold with body effect, whatever its width, so only the threshold that the switches see or the locked vctrl can move it. The leads are the DN pair in a p-well of its own over deep n-well with its body tied to ydn (still nfet_01v8, about 0.1 to 0.15 V less threshold at ss_cold), or lock at a lower vctrl at ss_cold. The review of the drawn core (Design review, case D4) reports that the body tie alone on the schematic, with the pair's body simply tied to ydn and no well capacitance, moved the nominal trimmed offset at ss_cold from 9.8 to 3.4 ps but left eight mismatch samples spread from -25.7 to 32.8 ps against -23.8 to 38.2 ps, so the body alone does not close the spread and the cause needs a second look. That run is not part of this project's records.
- In the clean-clone run of commit 5f6a731 the untrimmed offset over the 20 mismatch samples at tt spread from -38.9 to 53.3 ps (sigma 22.5 ps), against -17 to 32 ps (sigma 15 ps) on the schematic before the core was drawn, so 3 sigma misses the 35 ps budget. The trim brought every sample within -2.8 to 3.2 ps. The devices that set the wider spread were not looked for, and signoff/pending keeps it as untrimmed_spread.

## Whole-loop benches

- At 10 ps largest step the whole loop ran 0.3 s per simulated ns, so loop_word would have taken 50 minutes. The benches then ran at a 50 ps largest step with trapezoidal integration, and ngspice's xtrtol kept trtol at 7 where XSPICE devices would tighten it to 1 (a quarter of the run time). The step and reltol changed again for word_step, below.
- With gear integration the ring's frequency read 0.4% low at a 50 ps step, and device bypass made it follow the step sequence, so the VCO in the loop ran 0.3% away from the VCO in the tuning search. The first loop_word run (62.7 degrees of step error) and the first loop_start run (1.29 ns) came from that. The search and the loop now share the same integration, within 0.02%.
- The divider's enable could land within a time step of a vco_clk edge and be taken one cycle early or late from run to run, which moved the first fb edge by 3.9 ns between the probe and the start. The enable is now placed between two vco_clk edges measured in the probe.
- Started from the searched vctrl, the VCO was 0.04% off in the loop, which drifts 80 ps a reference cycle, and the word 0 phase was taken before the loop had pulled it in (6.9 degrees of step error). loop_word now corrects vctrl from the VCO's frequency measured in the probe before the first edge.
- The bridges into the logic switch at the first time point after their threshold, so the ref and fb edges were up to a time step late, and in lock that lateness settled to a different value before and after the word change (3.3 degrees of step error). A kit flop on each logic output, clocked by the analog clock, then retimed ref and fb in transistors. That flop existed only in the bench, and the product's own clock gate and last flop have since taken its place (see Logic).
- The PFD's flops are latches at the operating point, and in one ff_hot start the operating point found DN on, which pulled vctrl 100 mV down before the first edge and stopped fb. The whole-loop decks now set both flops off with .ic, and rst_n, which also clears the divider's last flop, is low at the operating point.
- word_step missed at 1.71 degrees in the first cut, and the figure measured the integration. The ring's period followed the step sequence, and at trtol 7 and a 50 ps largest step the locked output phase moved by about +-1.6 degrees from one reference cycle to the next. We ran the loop_start deck at tt for 3.2 us with only the options changed and fitted a cubic to the output phase of each reference cycle from the fifth on. The residue was 2.6 degrees peak to peak at trtol 7, 0.79 at trtol 1 and 0.32 at reltol 1e-4, for 1.0, 1.6 and 1.8 times the CPU time (189 s at trtol 7). The tuning search and the loop now run at reltol 1e-4 with trtol 7 and a 25 ps largest step. In loop_word at tt the 25 ps step cost about the same CPU time as 50 ps and brought the spread of the locked phase over ten reference cycles from 0.28 to 0.18 degrees (see the convergence table below). KLU saved 7% of the time and left the figures alike, and it is not used.
- After an aligned start the word 0 phase still settled by about 1.2 degrees over the first 2 us, since the probes set the VCO in the loop only to within 40 ppm before the first edge. loop_word now runs a second copy of its deck held at word 0 on another core and takes the step against it over the same four reference cycles. The word bits of both decks keep the same breakpoints, so both take the same time steps up to the change (0.001 degree apart one cycle before it).
- With the new power-on detector in bias, the whole-loop probe's operating point failed gmin and source stepping, fell back to a pseudo-transient, and the analog and event-driven solutions never agreed, so loop_word spent 21 minutes in its first probe. The detector has hysteresis, so its output has two consistent states at full supply. The whole-loop decks, the tuning search and pfd_rearm set ready to vdda with .ic, as after a power-up. That detector was taken out again (see Bias, VCO and loop filter). The present detector leaves ready high as the only state at full supply, and a loop_start probe at tt converged without the .ic with its edges within 7 ps, but the .ic stays, since the detector has hysteresis.

## Convergence of the whole-loop figures

loop_word at tt was run at the 25 ps largest step of the benches and once more, outside CI, at 12.5 ps (MAX_STEP in bohphaseloop/tune.py, `signoff sim signoff/phaseloop.toml loop_word --corner tt`). The 50 ps row is the `make check` run of the revision before the step was halved.

| Largest step | step_error_deg | locked_spread_deg | analog_mw | CPU time (s) | Wall time (s) | Time points, held run |
|---|---|---|---|---|---|---|
| 50 ps | 0.070 | 0.285 | 0.3052 | 1535 | 848 | 336,000 |
| 25 ps (CI) | 0.044 | 0.180 | 0.3050 | 1489 | 813 | 451,000 |
| 12.5 ps | 0.0003 | 0.005 | 0.3048 | 2072 | 1151 | 757,000 |

Halving the step moved step_error_deg by 0.044 degrees. At 12.5 ps the largest step sets about 94% of the steps, so the time grid, and with it the integration error, repeats almost exactly from one reference cycle to the next, and the spread of the locked phase nearly vanishes. Every run here shared the machine with other simulations, so CPU and wall times vary by about 10% from run to run.

With pfd and charge_pump extracted (commit ec5db7c), the CI run at 25 ps and one run at 12.5 ps outside CI (the same command, on a copy with MAX_STEP halved) gave:

| Largest step | step_error_deg | locked_spread_deg | analog_mw | CPU time (s) | Wall time (s) |
|---|---|---|---|---|---|
| 25 ps (CI) | 0.0071 | 0.046 | 0.3036 | 2715 | 1430 |
| 12.5 ps | 0.0026 | 0.0026 | 0.3034 | 3826 | 2622 |

Halving the step moved step_error_deg by 0.0045 degrees. The 12.5 ps run shared the machine with make corners, so its times are long.

## Run times in CI

Times of the clean-clone `.ci/run` of commit ec5db7c, with pfd and charge_pump extracted (27.7 minutes in all on 8 cores, within the 45 minute limit and the 30 minute aim). CPU times are those that each bench prints. The trim's mismatch samples run one to a core.

| Bench | Corner | CPU time (s) | Wall time (s) | minutes |
|---|---|---|---|---|
| loop_word | tt | 2715 (two runs of about 1360 each) | 1430 | 40 |
| loop_start | tt, ss_cold, ff_hot | 335, 261, 300 | | 30 (default) |
| trim, nominal | tt, ss_cold, ff_hot | 58, 86, 100 | | 20 |
| trim, one mismatch sample | tt | 47 to 58 | | 20 |
| cp_compliance | tt, ss_cold, ff_hot | 35, 31, 31 | | 30 (default) |
| pfd_rearm | tt, ss_cold, ff_hot | 92, 83, 101 | | deck |
| vco_noise | tt, ss_cold, ff_hot | 29, 21, 24 | | deck |
| cp_buffer, bias_startup | each corner | 2 at most | | deck |
| signoff/core.toml, whole run | | | under 60 | |

loop_word is the critical path. Each of its two runs takes about 23 minutes of one core, within the 30 minute aim, and their sum of 45 minutes is not. The extracted pump's 157 devices cost about 80% more CPU time per run than the schematic pump (1489 s for both runs before the core was drawn).

The clean-clone `.ci/run` of commit 5f6a731 (the equal-structure PFD split, the gate loads in the pump and the new power-on detector) took 57.1 minutes on 8 cores and 202 minutes of CPU, and signoff/phaseloop.toml ended SIGNOFF FAIL, because loop_start had not finished after its 30 minutes and loop_word after its 40. signoff/core.toml ended SIGNOFF PASS, and both planted faults were caught. The machine of that run was much slower than the one of the ec5db7c run. vco_noise, whose circuit did not change, took 99, 91 and 114 s at tt, ss_cold and ff_hot against 29, 21 and 24 s, and the nominal trim took 239, 416 and 456 s against 58, 86 and 100 s. The circuit's own share is small. The first whole-loop probe of loop_start at tt (330 ns) took 262 s for commit e2801b0 and 290 s for 5f6a731, run side by side on one core each.

| Bench | Corner | CPU time (s), 5f6a731 | CPU time (s), ec5db7c | minutes |
|---|---|---|---|---|
| trim, nominal | tt, ss_cold, ff_hot | 239, 416, 456 | 58, 86, 100 | 20 |
| trim, one mismatch sample | tt | 238 to 296 | 47 to 58 | 20 |
| cp_compliance | tt, ss_cold, ff_hot | 112, 181, 151 | 35, 31, 31 | 30 (default) |
| pfd_rearm | tt, ss_cold, ff_hot | 696, 647, 837 | 92, 83, 101 | deck |
| vco_noise | tt, ss_cold, ff_hot | 99, 91, 114 | 29, 21, 24 | deck |
| bias_startup | tt, ss_cold, ff_hot | 15, 15, 20 | 2 at most | deck |

On that machine the whole loop ran at about 0.85 s of CPU per simulated ns (the 330 ns probe above), against about 0.15 s in the ec5db7c run. Run alone on one core, loop_start at tt had still not finished after its 30 minutes (`signoff sim signoff/phaseloop.toml loop_start --corner tt`, commit 5f6a731), and loop_word, whose held and stepped runs cover 8.87 us each, would take about 130 minutes at that pace. loop_start's minutes are now 65 and loop_word's 200, which is 1.5 times those estimates with the contention of a full run, and on that machine CI cannot finish within 45 minutes (signoff/pending, ci_time). Neither whole-loop bench has a figure on commit 5f6a731.

## Run time on the slower machine

The machine of the 5f6a731 run stayed, and commit ec5db7c runs there as slowly as the present circuits: pfd_rearm at tt took 509 s of analysis for ec5db7c and 551 s for 0a4d51c, against 92 s in the ec5db7c CI run, and vco_noise 80 s against 29 s (`signoff sim signoff/phaseloop.toml BENCH --corner tt` on copies of both commits, one core each). The whole loop is memory-bound there. The first 100 ns of the loop_start probe deck at ff_hot took 65 s alone on one core and 85 to 90 s with five other simulations running, and in a full run loop_word would need over two hours. We cut the cost per time point instead of the simulated time, since word_step is judged 8 us after the change.

Each figure below is ngspice's own analysis time for that 100 ns deck, against its reference run side by side or in a batch of the same load.

| Change | Analysis time (s) | Kept | Reason |
|---|---|---|---|
| none (reference) | 60 to 90 | | 5240 time points, 19185 iterations |
| device bypass | 55 against 85 | no | In a held loop_word run at tt the locked phase spread over ten reference cycles by 1.02 degrees at 25 ps and 1.00 at 50 ps, and the loop's VCO ran 164 ppm from the tuning search |
| 50 ps largest step | 56 against 65 (reference alone) | no | The VCO in the loop read 388 ppm from the search and scattered by 50 ppm from probe to probe, so loop_word needed five probes to place its start; at 100 ps it scattered by 200 ppm and five probes did not place it |
| KLU | 65 against 85 | yes | Factor and solve fell from 17.7 to 7.3 s; the nominal trim at tt read 1.10123 against 1.10124 ps |
| pump units merged | 44 against 60 | yes | see below |
| pump as schematic | 55 against 90 | | for scale only |
| pump's wiring capacitors removed | 77 against 90 | | for scale only |

The mirrors of the drawn pump are arrays of identical units (25, 25, 23, 8, 8 and 2), and in Magic's flat extraction each unit is an instance of its own, 152 transistors against 55 instances in the schematic. `make draw` now extracts the pump once more with Magic's settings (layout/extract.tcl) and merges units on the same nets with the same W and L into one instance with m and mult (scripts/merge_parallel.py), which leaves 57 transistors and the same 396 capacitors. signoff/phaseloop.toml simulates that netlist (extracted = ...), and signoff matches it against the schematic with netgen before each run. At nominal devices the merge changes nothing: cp_compliance at tt read pump_match 0.047194% with either netlist, in 100 against 115 s. Under mismatch each merged group takes one draw with the spread of the mean of its units, as the schematic's groups do, where the unmerged netlist draws each unit. signoff/core.toml keeps signoff's own extraction.

pfd_rearm ran a whole ring VCO only for the pump's reference and the divider's clock, though the divider is held and fb comes from a source. It now takes iref from the V-to-I cell alone and holds vco_clk low, and its largest step is 50 ps. At tt it took 222 s against 551 s, and pfd_rearm_delay_ns read 0.4020 ns at 50 ps, 0.4023 ns at 25 ps and 0.4027 ns at 20 ps (the ring's deck).

A loop_word deck held at word 0 with KLU at the 25 ps step (settled for 2.5 us, `signoff sim` on a copy) read the locked phase within 0.055 degrees over its last ten reference cycles, and the loop's VCO within 16 ppm of the search after two probes.

The clean-clone `.ci/run` of commit d6c8e05, with these changes, took 94 minutes on 8 cores of that machine and ended SIGNOFF OPEN (signoff/phaseloop.toml) and SIGNOFF PASS (signoff/core.toml), with both planted faults caught. It misses the 45 minutes set for CI (signoff/pending, ci_time). loop_word read step_error_deg 0.0088, locked_spread_deg 0.090 and analog_mw 0.3121, and the nominal trim read the same offsets as in the 5f6a731 run to the last printed digit, so the merged netlist changed no nominal figure.

| Bench | Corner | CPU time (s) | Wall time (s) | minutes, set after the run (200 and 65 in it) |
|---|---|---|---|---|
| loop_word | tt | 9510 (two runs) | 5027 | 130 |
| loop_start | tt, ss_cold, ff_hot | 1165, 1021, 1030 | | 40 |
| trim, nominal | tt, ss_cold, ff_hot | 157, 234, 299 | | 20 |
| trim, one mismatch sample | tt | 129 to 163 | | 20 |
| cp_compliance | tt, ss_cold, ff_hot | 91, 90, 83 | | 30 (default) |
| pfd_rearm (analysis time) | tt, ss_cold, ff_hot | 110, 126, 126 | | deck |
| vco_noise (analysis time) | tt, ss_cold, ff_hot | 77, 68, 78 | | deck |
| bias_startup, cp_buffer (analysis time) | each corner | 14 at most | | deck |
| planted fault of signoff/phaseloop.toml | tt, ss_cold, ff_hot | | 88 | |

Every other bench had finished after about 25 minutes, and loop_word's two runs then had the machine to themselves. Its word run needs 8.87 us of simulated time, of which 8 us follow the change, so on this machine CI cannot come near 45 minutes while word_step is run on transistors in CI.

The whole-loop numerics are unchanged but for the solver, and the merged netlist is exact at nominal devices, so the convergence record of loop_word above (25 and 12.5 ps, commit ec5db7c) still describes the step and reltol. It was not repeated on the present circuits, since a run at 12.5 ps would take about three hours here. loop_start at tt was rerun at 12.5 ps on commit d6c8e05 (`signoff sim signoff/phaseloop.toml loop_start --corner tt` on a copy with MAX_STEP halved), and read pfd_error_ns 0.2622 against 0.2547 at 25 ps in the d6c8e05 CI run, locked_vctrl_v 0.76544 against 0.76547, and vco_fmax_mhz 569.18 against 568.65.

## Trim reach

The trim bench prints the offset at codes 0 and 15 beside the untrimmed offset (reach_code0_ps and reach_code15_ps). Over the 20 mismatch samples at tt the untrimmed offset spreads from -33.0 to 42.4 ps with a mean of 8.7 ps and a sigma of 21.2 ps, and code 0 moves a die's offset by -47.1 to -52.8 ps (mean -49.6 ps) and code 15 by +39.1 to +44.1 ps (mean +42.2 ps) (`signoff sim signoff/phaseloop.toml trim --corner tt`, commit 10a2d27). A die then trims into 20 ps when its untrimmed offset lies within -62.2 to 69.6 ps, which is 3.34 sigma above the mean and 2.87 sigma below it. That covers 99.75% of dies, so about 2.5 in 1000 per channel, and 7 in 1000 for three channels, are out of reach. The devices that set the spread are not yet found (signoff/pending, untrimmed_spread).

With the DN pair at 1/2 and the search that runs both end codes first, the 20 samples at tt spread from -50.1 to 54.7 ps untrimmed (sigma 21.4 ps) against a reach of -46.5 to +48.4 ps, and 2 of them (samples 7 and 16) are reported out of reach at 27 C, where their end codes leave 7.6 and -8.2 ps (`make check` in a clean clone, commit 48832f5). The same two samples are out of reach at ss_cold and ff_hot. On three samples the UP steering pair sets about half of the spread and the pfd about a quarter (section Mismatch attribution of the trimmed offset).

## Loop model and its tables

- The first solve of R, C1 and C2 iterated C2 out of the admittance at 10 MHz, which assumed omega R C1 much larger than C2's share. With C2 a decade high, the first planted fault, it did not settle in 100 passes and the model bench exited with an error, which signoff would count as no catch. The solve is now in closed form: the ratio of the R C1 branch's conductance at 200 kHz and 10 MHz gives R C1, then R, C1 and C2 follow, exact for any C2. The admittance at 1 kHz checks the result. With C2 a decade high the bench then read phase_margin_deg 28.18 at tt (`signoff sim signoff/phaseloop.toml model --corner tt` on a patched copy).
- In the first clean-clone CI run with the model (commit 3bca820), the C2 fault failed phase_margin at tt and ff_hot, but at ss_cold the loop with 28 degrees of margin and about 16 sampled degrees was still ringing at the end of the 45 us lock run. fb minus ref spread by 48.8 ps over its last 5 us, so the bench exited with an error, and signoff counts a run without a value as no catch. The planted fault is now the filter resistor at half its length, which the model bench reads as 43.9, 45.8 and 43.7 degrees at tt, ss_cold and ff_hot while every lock run settles (`signoff sim signoff/phaseloop.toml model --corner X` on patched copies of commit 3bca820). The lock run keeps its 45 us and its settling check.
- The pump table's two nested DC sweeps took about 160 s of CPU at tt, since under signoff's start-up file ngspice solved every point from its initial guess with about 300 Newton iterations. The pump deck holds one XSPICE pull-up that drives nothing, after which each point started from the last one and the sweeps took about 6 s. One 37-point sweep read the same currents either way within 3e-5 relative. Decks that also run a transient must not do this, because XSPICE devices tighten ngspice's transient tolerance.
- Low frequencies need long windows. The VCO table runs every point in one ngspice session from vdda down, sizes each window from the frequency just above it and runs a point again with a longer window when it holds too few periods. Windows of up to 150 ns use the 25 ps largest step of the tuning search, which covers every point from 0.70 V up at tt, and agree with tune.frequency there within 0.13 ppm. Longer windows take 3000 steps, which moves f by -177 ppm at 0.60 V, -310 ppm at 0.55 V and -0.18% at 0.50 V against a 25 ps step. At tt the ring runs from 0.40 V (1.2 MHz) up and reads 0 at 0.35 V and below.
- The model's fb edge comes 0.1 ns after its VCO edge, the functional delay of the kit flop model at the project's UNIT_DELAY, while ref follows clk320 at once. Both fb minus ref figures of the model carry that delay, and loop_start places the model's start from the model's own first fb edge, so its comparison does not.
- Runs from vctrl = 0 with en high and after a 100 us loss of clk320 lock in 28.4, 46.4 and 17.8 us (from zero) and 28.4, 46.6 and 17.8 us (after the clock's return) at tt, ss_cold and ff_hot, longer than the 20 us of the lock_time row, which counts from en. The pump's floor current (1.17 uA at tt) charges C1 to the V-to-I threshold first. The power-on detector keeps the precharge on at a power-up, and the model then locks 5.9, 9.8 and 5.2 us after vdda reaches 90% (`signoff sim signoff/phaseloop.toml model --corner X`, commit fdad367).

The model bench at tt was run once more outside CI with every largest step halved: the model's step from 3.125 to 1.5625 ns, the tuning search and the VCO table from 25 to 12.5 ps (6000 steps for the long windows), the PFD deck from 5 to 2.5 ps and the power-on deck from 20 to 10 ns (`signoff sim signoff/phaseloop.toml model --corner tt` on a copy of commit fdad367 with those constants changed).

| Largest steps | phase_margin_deg | lock_us | word_error_deg | step_0_1_error_deg | lock_power_up_us | CPU time (s) |
|---|---|---|---|---|---|---|
| as in CI | 63.035 | 4.2069 | 0.01596 | 0.01376 | 5.9425 | 88 |
| halved | 63.037 | 4.2069 | 0.01704 | 0.01468 | 5.9450 | 141 |

loop_start at tt was run once more outside CI with the same steps halved, which also halves the largest step of its transistor runs (`signoff sim signoff/phaseloop.toml loop_start --corner tt` on that copy).

| Largest steps | pfd_error_ns | model_cycle6_error_ns | model_difference_ns | CPU time (s) |
|---|---|---|---|---|
| as in CI | 0.2560 | -0.2342 | 0.0218 | 408 |
| halved | 0.2622 | -0.2336 | 0.0286 | 584 |

The model was compared with loop_word's 184 ns step at tt by scripts/model_step.py (`signoff sim scripts/crossings.toml model_step --corner tt`, commit e0a9c93), on the word run of `signoff sim signoff/phaseloop.toml loop_word --corner tt` at commit 1d22ecf, whose circuits are the present ones. make corners makes the same comparison after its own signoff run. The first ten PFD errors after the move, fb minus ref in ns, are below. DN is on for the whole 184 ns of the first late edge, which takes about 35 output cycles off the VCO, so fb then comes about 120 ns after ref.

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| model | 115.05 | -84.95 | -8.93 | 27.03 | 32.38 | 28.90 | 23.08 | 17.38 | 12.65 | 8.99 |
| transistors | 122.42 | -77.58 | 2.62 | 31.91 | 39.38 | 36.90 | 30.77 | 23.19 | 16.10 | 10.24 |

The model reads a step error of 0.0138 degrees 8 us after the change, against 0.0081 degrees on transistors (step_error_deg of that loop_word run), both far inside the 1.5 degree limit. The model's errors run 3 to 12 ns below the transistors' in cycles 1 to 9, so it settles this step a little faster than the circuit.

## Run time with the loop model

loop_word now starts first, since the locked rows are listed longest run first, and signoff/core.toml runs beside signoff/phaseloop.toml with at most 8 simulators (-j 5 and -j 2, loop_word's one job running two). The clean-clone `.ci/run` of commit 3bca820 took 27.5 minutes and failed only on its planted model fault (see Loop model and its tables). That of commit ae60733 took 31.7 minutes and passed. Its bench times are in the README's run-time table. Both ran on a host where vco_noise's analysis at tt took 36 and 40.8 s.

The whole-loop figures of those two runs differ a little, though their circuits, benches and numerics are the same: word_step read 0.0018 and 0.0345 degrees, six_cycle_error at tt 0.2558 and 0.2548 ns, and model_agreement at tt 0.0216 and 0.0206 ns. A `signoff sim` of loop_word at tt on commit 1d22ecf read 0.0081 degrees. The cause was not looked for. Every such spread is far inside its limit. The clean-clone run of commit 12aff78, which changed only the model bench's minutes, its check of its word loads and the docs, took 27.4 minutes and passed, with vco_noise's analysis at tt at 34.7 s, loop_word at 1423 s and the model bench at 101 to 112 s a corner. It read word_step 0.025 degrees, six_cycle_error 0.2558, 0.2833 and 0.1248 ns and model_agreement 0.0216, 0.0339 and 0.0107 ns at tt, ss_cold and ff_hot, and the model's rows equal those of the ae60733 run to the last printed digit.

## The record of the final circuits

- The first `make corners` on commit 42604ba ran its signoff run (SIGNOFF PASS for both configurations), then started every crossing and recorded run at once, among them the two trims over 20 samples, each with signoff's default of one simulator a core, and loop_word twice. About 25 simulators shared the 8 cores, so both trims and the pfd_rearm crossing at ff_1v62_85 ran past their time-outs and gave no figures. make corners is now `make check` followed by `make record`, whose runs each wait until the cores they use are free (no more simulators than the host has cores), and the record comes from the signoff run of make check in the same tree.

- `make record` of commit 48832f5 ran in the clean clone of its CI run, started a minute after `.ci/run` at the lowest scheduling priority so that both would finish in the time there was. CI kept its pace (39.7 minutes), but the record's first crossings, bias_startup and vco_noise at ss_1v62_m40, got almost no CPU and ran past their minutes, so doc/corners.md lists them as not measured. Rerun alone on the same commit they met their rows (release at 1.32 V, 1.26 to 1.37 V over 20 samples, bias_start 0 us) and period_jitter read 6.52 ps. The record should run after CI, not beside it.

## Bench repairs and time budgets

pfd_rearm exists for word 13 to 0, where two ref edges come one count (3.125 ns) apart and the PFD must re-arm between them. Its rows pfd_rearm_edges and pfd_rearm_delay_ns count the ref edges in frames 1 and 2 and time UP from the second, and both hold for any two edges. Without the word 0 load the word stays 13, ref rises at count 63 of each frame, 200 ns apart, and UP still follows the second edge (Design review, case F6). The spacing that the deck already printed is now judged as a row of its own, pfd_rearm_spacing_ns, 3.125 ns within 0.05 ns. We ran a copy of the deck with the word 0 strobe (272 to 290 ns) taken out of vload, through `signoff sim` of a copy of signoff/phaseloop.toml whose pfd_rearm deck is that copy, beside the bench itself (`signoff sim signoff/phaseloop.toml pfd_rearm --corner tt`), both on commit 401822c.

| Deck at tt | pfd_rearm_edges | pfd_rearm_delay_ns | ref_spacing_ns | pfd_rearm_spacing_ns | Analysis time (s) |
|---|---|---|---|---|---|
| as in CI | 2 | 0.4020 | 3.1258 | met | 37.8 |
| word 0 load removed | 2 | 0.4026 | 200.0004 | missed | 36.6 |

loop_start places the whole loop's start so that the first fb edge comes 2 ns after the first ref edge. That edge moves by a few ps from run to run, so a start run whose first PFD error misses 2 ns by 0.1 ns or more is run once more with clk320 moved by the miss. The bench used to read its six cycles from that second run whatever its first error was (Design review, case F9). The placement is now bohphaseloop.loop.settle_start, which fails the bench with a non-zero exit when the second run still misses, and tests/test_loop.py drives it with a synthetic loop. A good run takes exactly the same simulations as before. At tt the first start run was placed (start_error_ns 1.9982), and the bench read six_cycle_error 0.2548 ns, model_agreement 0.0207 ns, locked_vctrl 0.76547 V and vco_fmax 568.65 MHz in 438 s of CPU and 457 s of wall time (`signoff sim signoff/phaseloop.toml loop_start --corner tt`, commit 401822c), against 0.2558 and 0.0216 ns in the 12aff78 CI run. These runs shared a host on which vco_noise's analysis at tt took 34.8 s (`signoff sim signoff/phaseloop.toml vco_noise --corner tt`, beside loop_start).

signoff stops a run past its bench's minutes, and a run without a value fails. Hosts differ by about 3.5 times in pace: vco_noise's analysis at tt took 29 s on the fastest host seen, 35 to 45 s on others, and about 80 s on the slow host of the 5f6a731 and d6c8e05 runs. In a clean-clone CI run on a slow host the logic bench and the flow ran past their 4 and 3 minutes, which had come from a fast host (Design review, case F1). Every bench's minutes is now at least 1.5 times its time on the slow host, or 5.25 times (3.5 times 1.5) its time on a fast host where the slow host has no time for it, and at most 110. A command bench runs once for each corner and each mismatch sample, so the trim's minutes must hold one sample. make record's 20 samples at ff_hot took 25.2 minutes on two cores of a fast host (Corners and crossings, Runs recorded once, commit 21f1deb), about 150 s of wall time a sample with the contention of a full record, against 133 s for the nominal trim there in CI. 5.25 times 150 s is 13.1 minutes, which a sample of the 20-sample rows at ss_cold and ff_hot needs once they run in CI.

| Bench | Time | Run | minutes |
|---|---|---|---|
| loop_word | 84 minutes of wall time, slow host | CI of d6c8e05 | 110 |
| loop_start | 454 s at tt, fast host (1165 s on the slow host came before the model's start) | CI of 21f1deb | 40 |
| model | 121 s at ss_cold, fast host | CI of ae60733 | 11 |
| logic | 153 s, fast host | alone, ae796a7 | 14 |
| trim | about 150 s a sample at ff_hot, fast host (299 s of CPU for the nominal ff_hot on the slow host, d6c8e05) | make record of 21f1deb | 14 |
| flow | 118 s, fast host | alone, 30710db | 11 |
| cp_compliance | 181 s at ss_cold, slow host | CI of 5f6a731 | 5 |
| pfd_rearm | 50 s at tt, fast host (126 s of analysis on the slow host, d6c8e05) | CI of 21f1deb | 5 |
| vco_noise | 114 s at ff_hot, slow host (45 s at tt on a fast host, 21f1deb) | CI of 5f6a731 | 4 |
| bias_startup | 20 s at ff_hot, slow host (8 s on a fast host, 21f1deb) | CI of 5f6a731 | 1 |
| cp_buffer | 8 s at most, fast host (14 s of analysis at most on the slow host, d6c8e05) | CI of 21f1deb | 1 |
| cp_match, pfd_overlap (signoff/core.toml) | 15 s at most, fast host | CI of 3bca820 | 2 |

Where both are known we took the larger of the two bounds, and the slow host's deck times are analysis alone, so vco_noise got 4 minutes where 1.5 times its 114 s is 2.9. loop_word cannot meet the rule, since 1.5 times its 84 minutes is 126. It stays at 110, so that a run that cannot finish fails inside signoff before CI's 120 minutes. None of these minutes has yet been tried in a clean-clone CI run on a slow host.

## Trimmed offset at the ends of the range

A die is trimmed once at 27 C and 1.8 V, and its channel must then stay aligned at every supply and temperature. Over 20 mismatch samples of the extracted core the trimmed offset at ss_cold spread from -37.9 to 62.3 ps (sigma 27 ps, 8 outside 20 ps) with the DN steering pair at 1/0.15, while at ff_hot it stayed within -2.0 to 11.9 ps (doc/corners.md of commit 21f1deb). The rows spo_trimmed_mismatch_cold and spo_trimmed_mismatch_hot now hold it at both ends.

The DN pair is in triode at 27 C and 1.8 V and near saturation at -40 C and 1.62 V, where its gate drive above cpout (0.89 V at lock) is about one threshold. In saturation ydn follows the gate of the switch that is on, less its threshold, so the pair's threshold mismatch moves ydn at every steer and puts C(ydn) times that into cpout. The trim at 27 C never sees that charge. A DC look at one switch carrying 10 uA into a fixed drain gives how far its source moves per volt of threshold (1 is a follower, 0 a closed switch):

| Switch at cpout 0.89 V, ss, -40 C, 1.62 V | Drop (V) | Source per threshold |
|---|---|---|
| nfet 1/0.15, body at vssa (as built before) | 0.268 | 0.83 |
| nfet 4/0.15, body at vssa | 0.167 | 0.83 |
| nfet 4/0.15, body at its source (own p-well over deep n-well) | 0.069 | 0.77 |
| nfet 16/0.35, body at its source | 0.015 | 0.19 |
| nfet 1/0.15 with a pfet 4/0.15 beside it, gate at 0 V | 0.267 | 0.84 |
| the same at 27 C, 1.8 V, cpout 0.79 V (tt) | 0.038 | 0.19 |

A complementary pair does not help, because the pfet's source at cpout is 0.89 V with its body at vdda, so it stays off at -40 C. The body tie helps only for very wide switches, whose gate capacitance would load dn and dnb several times over. Those figures came from single-device .op runs outside the project's benches.

We then judged the pair on 20 mismatch samples at ss_cold (`signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 20`, project seed) in a copy of commit 32ffc77 whose schematic and merged extraction had the DN pair and its gate loads XMLUP and XMLUPB (which keep up and upb loaded as dn and dnb are) changed by hand. The well of the body-tied pairs was estimated as 15 to 20 fF from ydn to vdda.

| DN pair and its gate loads | Nominal trimmed offset (ps) | 20 samples (ps) | Sigma (ps) | Outside 20 ps |
|---|---|---|---|---|
| 1/0.15, body at vssa (before) | 5.4 | -37.9 to 62.3 | 27 | 8 |
| 4/0.35, body at ydn | -29.3 (code 3) | stopped after 5 samples, which moved by +24.5 to -37.9 ps from the nominal against +43 to -43 before | | |
| 8/0.35, body at ydn | -61.7 (code 0, beyond the trim's reach) | stopped after 4 samples | | |
| 1/1, body at vssa | 6.0 | -32.0 to 25.7 | 13.4 | 2 |
| 2/1, body at vssa | 7.2 | -21.0 to 24.2 | 14.4 | 4 |
| 1/2, body at vssa | 1.6 | -16.0 to 28.7 | 10.7 | 1 |

The body-tied pairs moved the PFD's balance (their gates load dn and dnb several times more), so their nominal offset left the 10 ps target and one ran out of trim range; they were dropped before the split was balanced again. A longer switch cuts the pair's threshold spread as the square root of its area while ydn gains only the gate's own capacitance, so 1/2 does best, and it leaves the nominal offset where it was. The DN pair and its gate loads are now 1/2 in the schematic and the drawing.

The one sample still outside 20 ps in that run, sample 1 (28.7 ps), does not come from the switches. On the circuits before the change, with the mismatch of all four switches switched off, it still reads 24.4 ps, and its trim code is 2 to 4. A charge offset that a current trim cancels at 27 C drifts with the reset overlap, which is 1.45 times longer at ss_cold, and that die's untrimmed offset is about +40 ps at 27 C, so about 18 ps of drift is left that no change of the pair removes. Part of that die's drift comes from the mismatch of the trim bench's own edge buffers, which exist only in the bench (section Mismatch attribution of the trimmed offset).


Drawn and extracted, with the trim bench's operating-point repairs (section Trim bench operating point and search), the DN pair at 1/2 gives the figures below (`make check` in a clean clone of commit 48832f5). The drawing changed in the four devices' gate lengths alone, and signoff/core.toml stays met with pump_match at 0.040 to 0.110% and pfd_skew within 1.7 ps. The scratch runs above read sample 1 at 28.7 ps where the drawn pump reads 17.5 ps, since they kept the extraction of the short pair with its sizes edited and ran the bench before its repairs.

| Row, 20 samples | Before (1/0.15, commit 21f1deb) | After (1/2) | Span after |
|---|---|---|---|
| spo_trimmed_mismatch, tt | -3.3 to 2.6 ps | -8.2 to 7.6 ps | 15.9 ps |
| spo_trimmed_mismatch_cold, ss_cold | -37.9 to 62.3 ps, 8 outside | -9.5 to 18.7 ps | 28.1 ps |
| spo_trimmed_mismatch_hot, ff_hot | -2.0 to 11.9 ps | 3.2 to 20.3 ps, 1 outside | 17.1 ps |

At tt the wider range comes from samples 7 and 16, which the search now reports out of reach at code 0 and 15 instead of trimming on a bracket that did not hold. At ff_hot the longer pair moved the nominal trimmed offset from 3.8 to 9.4 ps, and sample 15 lands 0.3 ps outside 20 ps, so spo_trimmed_mismatch_hot stays in signoff/pending. The DN pair at 1/1 drawn and extracted was run at ff_hot as well (`signoff sim signoff/phaseloop.toml trim --corner ff_hot --samples 20` on a copy of 1d4e4ca with the four gate lengths at 1 um). Its nominal trimmed offset read 11.5 ps and its first 11 samples -2.4 to 18.0 ps against 3.2 to 17.6 ps for the same samples at 1/2. The run was stopped there for time, so it does not show a better pair for ff_hot.

## Mismatch attribution of the trimmed offset

Over the 20 mismatch samples of the fixed seed the trimmed offset at ss_cold spreads from -37.9 to 62.3 ps, 8 samples outside 20 ps, while the nominal die reads 5.4 ps (`signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 20 -j 2`, commit 32ffc77). The DN switch pair makes most of that drift. Switching off the mismatch of XMSDN and XMSDND alone takes away 87% of the samples' drift beyond nominal and brings all six samples that we reran within 20 ps. The rest comes in amounts of 5 to 16 ps a sample, with either sign, from the bench's own edge buffers, the pfd, and the bias and V-to-I cells. The DN pair takes the same share at fs and sf at -40 C and 1.62 V. At tt the untrimmed offset's spread comes mostly from the UP switch pair and the pfd, with the dummy-branch buffer and the UP mirror next.

### Method

scripts/quiet_devices.py reruns one sample with the mismatch of chosen devices switched off. It copies the kit's nfet_01v8, pfet_01v8, pfet_01v8_hvt, res_high_po (with its 0p35 wrapper) and cap_mim_m3_1 subcircuits from the model files that the signoff header includes, under names ending in _quiet, with MC_MM_SWITCH times AGAUSS replaced by 0 times AGAUSS. The AGAUSS call must stay. ngspice draws its numbers in instance order, so a device that drew one number fewer would shift the draw of every device after it. The chosen devices are then moved onto the quiet copies. Pump devices are named as in the schematic and found in the merged extraction by walking the connections out from the ports, which matches all 55 FETs of charge_pump. The `bench` command reruns a command bench on the header and cells of one signoff run folder, with the environment that signoff gives the bench (the SIGNOFF_* variables and ngspice's start-up file). The bench's edge buffers come from the standard-cell library under $PDK_ROOT, so the script points $PDK_ROOT at a shadow folder that holds a rewritten copy of that library. For example, sample 7 with the DN switches quiet is

```
python3 scripts/quiet_devices.py bench RUN/spec/trim/ss_cold_sample_7 OUT/s7_dn_sw \
    --schematic circuits/charge_pump.spice --quiet charge_pump:XMSDN,XMSDND
```

where RUN is the folder of the 20-sample signoff run above. `--quiet pfd:*` quiets a whole cell, `--quiet sky130_fd_sc_hd__buf_2:*` the edge buffers and `--quiet '*:*'` everything.

The draws were checked three ways. In tests/test_quiet_devices.py three equal nfets on one seed are simulated with the middle one quiet, and the other two keep their currents to the last digit while the middle one reads its nominal current. Sample 7 of ss_cold rerun through the script with nothing quiet gave every figure of the bench's own sample 7 to the printed digit, and with every device quiet every figure of the nominal ss_cold run to the printed digit.

Each rerun takes about the CPU time of the bench's own sample: 100 to 149 s (mean 122 s) at ss_cold and 63 to 103 s (mean 74 s) at tt, counting ngspice alone.

### Drift at ss_cold

We judge a group by the drift at code 8, the offset at the corner less the offset at 27 C and 1.8 V, both at code 8. The trimmed offset is that drift plus the trim's residual plus a code term, since the drift grows by about 1.8 ps for each code above 8 (sample 7 drifts by 76.1 ps at code 8 and 62.2 ps at code 0). Quieting a group often moves the code, so the drift at the trimmed code would mix the two. The nominal drift at code 8 is 4.7 ps (15.1 less 10.4 ps). A group's share is the part of the samples' drift beyond nominal that goes away without its mismatch: the sum over the samples of the drop times the excess, divided by the sum of the squared excesses. The rms change is the root mean square of the drop over the samples, which also shows a group whose effect changes sign from sample to sample. Samples 7, 17, 1 and 5 are the four worst of the 20, and 10 and 4 are typical. Each cell gives the trimmed offset in ps with its code in parentheses, then the drift at code 8 in ps.

| Mismatch off | sample 7 | sample 17 | sample 1 | sample 5 | sample 10 | sample 4 | share | rms change (ps) |
|---|---|---|---|---|---|---|---|---|
| none | 62.3 (0), 76.1 | 51.4 (10), 49.9 | 48.4 (2), 54.3 | -37.9 (11), -40.8 | 6.7 (5), 12.3† | -3.6 (6), 0.8 | | |
| DN switches XMSDN, XMSDND | 0.0 (3), 10.1 | 7.2 (14), -4.9 | 18.4 (3), 29.9 | 1.7 (9), -2.8 | 15.6 (4), 14.7† | -7.1 (6), -1.8 | 87% | 43.4 |
| UP switches XMSUP, XMSUPD | 62.6 (0), 76.1 | 50.9 (8), 53.5 | 45.8 (2), 56.4 | -37.5 (9), -40.5 | 4.3† (4), 12.3† | 0.2 (7), 1.1 | -2% | 1.9 |
| all four switches | 0.4 (3), 10.1 | -3.2† (12), -1.7 | 24.4 (4), 31.6 | -2.6 (7), -2.4 | 3.9 (3), 16.8 | -5.9 (7), -2.8 | 85% | 42.5 |
| DN cascode XMNDNC | 62.4 (0), 76.1 | 51.3 (10), 49.8 | 47.9 (2), 55.8 | -38.2 (11), -41.0 | 10.0† (5), 12.1† | -3.7 (6), 0.8 | -1% | 0.7 |
| DN mirror and trim units | 60.7 (1), 72.9 | 58.3 (10), 52.0 | 42.2 (1), 56.2 | -33.3 (12), -42.5 | -0.9 (4), 13.1† | 2.0 (6), 2.4 | -0% | 2.2 |
| UP mirror and cascode | 66.0 (1), 74.4 | 53.4 (9), 54.5 | 44.2 (1), 60.0 | -35.7 (11), -39.8 | 2.7† (4), 13.1† | -0.3 (6), 0.5 | -3% | 3.4 |
| references and copy | 79.5 (0), 81.3 | 8.5† (11), 49.2 | 48.0 (1), 60.0 | -36.2 (11), -40.1 | 2.5† (6), 1.0 | -6.0 (6), 0.2 | -5% | 3.5 |
| dummy-branch buffer | 62.1 (0), 76.5 | 51.9 (10), 46.6 | 39.9 (1), 57.1 | -31.7 (12), -39.1 | 8.3† (5), 8.8 | -4.1 (6), -0.5 | 0% | 2.2 |
| pfd | 61.8 (3), 68.1 | 69.2 (8), 65.9 | 40.4 (3), 47.6 | -41.8 (11), -43.9 | -2.6† (5), 4.0† | -9.7 (7), -6.7 | 0% | 9.3 |
| pump bias, enable, gate loads | 61.9 (0), 75.8 | 54.8 (10), 52.1 | 46.9 (2), 56.1 | -37.8 (11), -40.7 | 14.3† (5), 8.2† | -2.6 (6), -0.6 | -1% | 1.4 |
| bias, V-to-I, filter, edge buffers | 52.0 (0), 66.7 | 51.5 (10), 47.2 | 23.0 (5), 32.9 | -33.1 (10), -33.6 | 1.9 (6), 2.3 | 6.1 (5), 14.0 | 19% | 12.5 |
| edge buffers (bench) | 68.2 (1), 76.8 | 49.7 (10), 46.1 | 37.8 (6), 39.5 | -26.6 (11), -33.0 | 8.7† (6), 9.1† | 5.6 (5), 13.2 | 11% | 9.5 |
| bias, V-to-I, filter | 55.6 (0), 65.9 | 57.1 (10), 50.4 | 33.4 (1), 48.9 | -35.9 (11), -41.8 | 7.6 (5), 9.5 | -2.5 (6), 1.6 | 8% | 5.2 |

† The corner measurement started with cpout near 0.66 V instead of the locked vctrl (see below), so the value is left out of the share.

Every run in this section is on the circuits and benches of commit 32ffc77, with the bench's own trim search and seeds (the seed is the sample number).

The DN switches account for nearly all of the large drifts. Samples 7, 17 and 5 come within 10 ps of nominal without them, and their trimmed offsets fall to 0.0, 7.2 and 1.7 ps. Sample 1 keeps 30 ps of drift without them. About 15 ps of that is the bench's two edge buffers (ref and fb through sky130_fd_sc_hd__buf_2), whose mismatch skews the two edges differently at 27 C and at -40 C, and about 5 ps is the bias and V-to-I cells. The edge buffers add -12 and -8 ps to samples 4 and 5, and the pfd adds -16 ps to sample 17 and 8 ps to sample 7, so their shares are small while their rms changes are 9 to 10 ps. The UP switches, the DN cascode, the DN mirror with its trim units, the UP mirror, the references, the dummy-branch buffer and the pump's bias devices each change the drift by 3.5 ps rms or less. Their mismatch moves the offset at 27 C and at the corner alike, and the trim takes it out.

The DN pair's share agrees with the earlier reading in PFD and charge pump and Drawn core: at ss_cold the switch that is on is near saturation, ydn follows its gate less its threshold, and every steer moves ydn by the pair's threshold difference. The trim at 27 C, where the pair is in triode, does not see that charge. The drift follows the code across samples (sample 7 trims to code 0 and drifts by 62 ps, sample 5 to code 11 and drifts by -36 ps) only because the pair's threshold difference sets both the offset at 27 C and the drift.

### Drift at fs and sf, -40 C and 1.62 V

scripts/crossings.toml holds two more crossings for this, fs_1v62_m40 and sf_1v62_m40, with nominal R and C as the other crossings at -40 C. The nominal dies trim to 3.3 and -3.5 ps there and drift by 2.5 and 0.6 ps at code 8 (`signoff sim scripts/crossings.toml trim --corner fs_1v62_m40 --samples 2 -j 2`, and the same at sf_1v62_m40). Samples 1 and 2 come from those runs. Samples 7, 17 and 5 were rerun through the script with nothing quiet, on the sample 1 header with the seed and the title changed, the only lines in which signoff's headers for two samples differ. The same dies drift much as at ss_cold. Their trimmed offsets are 38.5, 5.4, 78.4, 50.2 and -33.6 ps at fs and 34.7, 11.4, 45.8, 58.3 and -47.3 ps at sf for samples 1, 2, 7, 17 and 5. We reran samples 7 and 5, the largest drifts either way, with the groups that mattered at ss_cold and with the UP switches, in the same format as above.

| Mismatch off | fs, sample 7 | fs, sample 5 | sf, sample 7 | sf, sample 5 | share | rms change (ps) |
|---|---|---|---|---|---|---|
| none | 78.4 (0), 77.3 | -33.6 (11), -38.1 | 45.8 (2), 56.9 | -47.3 (9), -48.9 | | |
| DN switches XMSDN, XMSDND | 6.0 (3), 9.7 | 1.6 (8), -0.8 | -8.2 (2), 3.2 | -7.6 (9), -10.9 | 89% | 50.7 |
| UP switches XMSUP, XMSUPD | 78.2 (0), 77.0 | -33.4 (9), -35.3 | 46.2 (2), 56.9 | -47.7 (7), -48.3 | 1% | 1.5 |
| all four switches | 4.8 (3), 8.9 | -1.8 (6), 1.9 | -7.9 (2), 2.2 | -16.0 (6), -10.4 | 91% | 51.9 |
| pfd | 62.4 (1), 68.8 | -41.8 (10), -41.4 | 43.2 (6), 44.5 | -51.2 (9), -51.3 | 8% | 7.8 |
| edge buffers (bench) | 71.0 (0), 77.9 | -33.9 (11), -39.1 | 48.0 (2), 61.2 | -35.1 (8), -35.0 | 3% | 7.3 |

Again the DN switches make nearly all of the drift (89%), and without them the four cases trim to within 8.2 ps. The pfd and the edge buffers move single samples by up to 12 and 14 ps. The DN mirror, the dummy-branch buffer and the bias cells were not rerun at these corners.

### Corner measurements away from the locked vctrl

Some corner measurements of the trim bench start with cpout near 0.66 V (0.652 to 0.663 V) instead of the locked vctrl of about 0.88 V, and cpout stays there through the measured cycle. 0.66 V is near the level that the loop filter's precharge divider sets while ena is low, so we take it that the operating point at -40 C found the bias with ena low, and that the divider had charged C1 before ena rose. ena itself was not probed. It happened in 46 of the 404 corner measurements of the 101 runs at ss_cold in this section, in 16 runs, and never at 27 C. Three samples of the 20-sample signoff run itself are hit: samples 8 and 16 at their trimmed codes, so their trimmed offsets of -19.6 and -12.7 ps were measured at the wrong vctrl, and sample 10 at code 8 and the end codes. With cpout lower the DN pair has more headroom, and the rerun of sample 17 with the references quiet read 8.5 ps at code 11, where its offsets at codes 0 and 15 put about 57 ps. The bench does not check cpout at the start of a measurement, and it should.

### Untrimmed spread at tt

At tt the trim runs at the corner's own conditions, so the question there is the untrimmed offset, 8.1 ps on the nominal die and sigma 21.2 ps over the 20 samples (`signoff sim signoff/phaseloop.toml trim --corner tt --samples 20 -j 2`, commit 32ffc77). We reran samples 13, 7 and 9, the largest offsets either way (-33.0, 42.4 and 38.5 ps). Each cell gives the trimmed offset with its code, then the untrimmed offset in ps. Shares and rms changes are taken as above, on the untrimmed offset against its nominal 8.1 ps.

| Mismatch off | sample 13 | sample 7 | sample 9 | share | rms change (ps) |
|---|---|---|---|---|---|
| none | -2.9 (13), -33.0 | -2.1 (1), 42.4 | 1.2 (2), 38.5 | | |
| DN switches XMSDN, XMSDND | 1.2 (15), -40.1 | 2.3 (3), 34.0 | 1.7 (3), 33.2 | 4% | 7.1 |
| UP switches XMSUP, XMSUPD | -0.5 (7), 6.2 | -1.7 (1), 42.8 | -0.1 (3), 31.7 | 48% | 23.0 |
| all four switches | -0.9 (8), -0.9 | 2.7 (3), 34.4 | 1.5 (4), 25.9 | 52% | 20.5 |
| DN cascode XMNDNC | -2.8 (13), -32.8 | -2.0 (1), 42.5 | 1.2 (2), 38.5 | 0% | 0.1 |
| DN mirror and trim units | -0.3 (15), -42.1 | -2.6 (2), 35.8 | -2.8 (2), 34.1 | -0% | 7.0 |
| UP mirror and cascode | 2.4 (14), -33.6 | 0.2 (2), 38.7 | 0.7 (3), 32.5 | 8% | 4.1 |
| references and copy | -1.4 (13), -31.6 | 2.0 (0), 53.0 | -2.5 (2), 34.9 | -5% | 6.5 |
| dummy-branch buffer | 1.9 (13), -28.2 | -2.9 (1), 41.6 | -2.1 (3), 29.8 | 13% | 5.8 |
| pfd | -2.0 (12), -26.7 | 3.1 (5), 23.5 | -1.9 (2), 36.1 | 26% | 11.6 |
| pump bias, enable, gate loads | -2.7 (13), -32.7 | -2.1 (1), 42.4 | 0.9 (2), 38.7 | 0% | 0.2 |
| edge buffers (bench) | -2.4 (12), -26.8 | 0.8 (2), 39.2 | -1.5 (0), 48.5 | 2% | 7.0 |
| bias, V-to-I, filter | 2.3 (14), -33.8 | -2.1 (1), 42.4 | 2.0 (2), 39.7 | -2% | 0.8 |

The UP switches take about half of the spread and the pfd about a quarter, with the dummy-branch buffer (13%) and the UP mirror (8%) next. Sample 13 is almost all UP switch (-33.0 to 6.2 ps without it). Samples 7 and 9 need several groups. The pfd takes 19 ps of sample 7, the DN switches and the DN mirror 4 to 8 ps of each, and the UP switches and the dummy-branch buffer 7 and 9 ps of sample 9, while the references in sample 7 and the edge buffers in sample 9 push the other way by about 10 ps. Three samples are too few for a firm split, but no single device group other than the UP pair stands out. As described in PFD and charge pump, the UP switches are saturated at lock, so yup follows the gate of whichever is on and every steer moves it by the pair's threshold difference.

## Trim bench operating point and search

Every trim transient starts from an operating point with vctrl held at its locked value by an .ic. With some mismatch draws at ss_cold that operating point did not converge at -40 C and 1.62 V. Dynamic gmin stepping got down to 1e-12 S but failed on its last step, true gmin stepping stalled near 3.4e-8 S, and source stepping stalled at 80.2% of the supply (1.30 V), which is the trip of the bias cell's supply detector. ngspice 45 then prints `Note: Transient op started` and takes the end of a short transient as the operating point, where the .ic is not held. vctrl started those transients at 0.660 to 0.669 V against locked values of 0.887 to 0.918 V, and their offsets were counted all the same. `signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 20 -j 2 --seed 3` on commit 32ffc77 hit samples 30005, 30011, 30018 and 30019 (6, 5, 1 and 6 of their 12 transients, all at the corner's supply and temperature), and the same run with `--seed 2` hit none.

The deck now holds the bias cell's ready output at vdd through the operating point with a second .ic, as the tuning deck already does. We found this by replaying the four sessions with one change at a time. More Newton iterations (itl1 = 1000), more gmin or source steps, a larger gmin, rshunt = 1e12 and a .nodeset on vctrl, cpout and the dummy node all left the fallback in place. A .nodeset on ibuf removed it at 0.72 V but not at 0.70 or 0.75 V. The Sparse solver also converged, but it would move every figure a little and slow every run. With ready held, every operating point of the four samples converged by dynamic gmin stepping.

The bench also fails a sample whose operating point fell back, so that its offsets are not counted. It exits with an error when ngspice reports a transient operating point in the output of any transient, in the whole session's log or in the tuning runs' logs, and when vctrl at the first time point of a measured transient lies more than 1 mV from the value it was set to. On a copy of commit 18b870a with the ready .ic taken out, `signoff sim signoff/phaseloop.toml trim --corner ss_cold --samples 5 -j 2 --seed 3` stopped sample 30005 at its first transient at the corner with that message.

The same two runs on commit 18b870a ran all 40 samples without a fallback, and every sample kept its code. The four samples that had been hit moved as below.

| Sample (seed 3) | spo_before_ps, 32ffc77 | spo_before_ps, 18b870a | spo_after_ps, 32ffc77 | spo_after_ps, 18b870a |
|---|---|---|---|---|
| 30005 | 53.28 | 65.33 | 15.86 | 27.73 |
| 30011 | 14.61 | 14.61 | -16.52 | -16.30 |
| 30018 | -12.99 | -12.99 | -21.94 | -21.94 |
| 30019 | 12.95 | 3.91 | -5.15 | -14.18 |

Only the code 0 run at the corner of sample 30018 had been hit, and its reach_code0_ps went from -83.65 to -82.07 ps. With seed 3 the trimmed offset now spreads from -21.94 to 58.80 ps, 7 samples outside 20 ps against 6 before. In the other 35 samples every figure but search_simulations and the residual of a die out of reach moved by less than 0.1%, except that the corner offsets of sample 20001 moved by 0.12 ps (14.61 to 14.49 ps at code 0), which was not looked into further. The nominal figures are the same to five digits (`signoff sim signoff/phaseloop.toml trim --corner tt,ss_cold --samples 0 -j 2`).

| Figure | tt, 32ffc77 | tt, 18b870a | ss_cold, 32ffc77 | ss_cold, 18b870a |
|---|---|---|---|---|
| spo_before_ps | 8.05298 | 8.05298 | 15.1326 | 15.1326 |
| spo_after_ps | 1.10123 | 1.10126 | 5.43723 | 5.43721 |
| code | 7 | 7 | 7 | 7 |
| reach_code0_ps | -41.5586 | -41.5586 | -56.5524 | -56.5524 |
| reach_code15_ps | 50.5045 | 50.5045 | 76.7359 | 76.7359 |
| residual_low_ps | -4.76302 | -4.76300 | -4.55462 | -4.55462 |

The search was a binary search from code 8, which assumed that the charge falls as the code rises and that its zero lies inside codes 0 to 15. It now runs codes 0 and 15 first. When both charges have the same sign, the zero lies beyond the range and the die is out of reach at the nearer end code. The bench prints out_of_reach = 1 and the charge left there as residual_charge_fc, gives residual_low_ps and residual_high_ps both as that code's offset, and measures the offsets at that code as for any other die. Otherwise the zero is interpolated between the end codes, the two codes around it are run, and the search steps one code at a time until two neighbours bracket the sign change. Of those two, the code with the smaller charge wins. A charge that does not fall from the lower to the higher of any two codes compared stops the bench, as trim pins wired in reverse order would.

A search now takes 2 simulations for a die out of reach, and 4 when the interpolation lands in the right step, plus one for each step it misses by. Over the 40 samples above it took 2 in 4 samples, 4 in 34 and 5 in 2. At 27 C and 1.8 V the reach figures reuse the search's end codes, so at tt the bench runs code 8 for spo_before_ps instead, 5 trim transients against 6, and at the other corners the count stays at 8. The CPU time of a sample did not change beyond the spread of the shared host. The old search had chosen code 0 for samples 20001, 20007 and 20009 of seed 2 without saying so. Their charge at code 0 is -0.144, -0.078 and -0.016 fC, so the zero lies below the range, and they now print out_of_reach = 1. Sample 30020 of seed 3 is out of reach at code 15 by 0.0011 fC (-0.11 ps at the trim conditions).
