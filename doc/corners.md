# Corners and crossings

Written by make corners (scripts/corners.py). Do not edit by hand.

## Sign-off corners

The whole sign-off run of signoff/phaseloop.toml at tt, ss_cold and ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase offset after trim at 27 C and 1.8 V, extracted core, nominal devices | at least -20, at most 20 | 15.268 | ps | ss_cold | -2.0882 | 15.268 | met on the schematic |
| Static phase offset after trim, 20 mismatch samples at typical, each trimmed on its own | at least -20, at most 20 | 2.906 | ps | tt sample 19 | -2.4801 | 2.906 | met on the schematic |
| Change in UP minus DN current over pump output 0.5 to 1.1 V, as a share of pump current, extracted | at most 2 | 0.064083 | % | ss_cold | 0.047194 | 0.064083 | met on the schematic |
| Whole loop started at the measured locked vctrl with fb 2 ns late, PFD error after six reference cycles | at most 1 | 0.24 | ns | ss_cold | 0.126 | 0.24 | met on the schematic |
| Loop phase margin from measured Kvco and pump current (model) | at least 50 |  | deg |  |  |  | not measured |
| Lock from enable to output phase within 2 degrees (model) | at most 20 |  | us |  |  |  | not measured |
| Peak output phase error against word 0 over all 64 words, 8 us after each change (model) | at most 1.5 |  | deg |  |  |  | not measured |
| Analog supply power, locked, typical | at most 1.5 | 0.3036 | mW | tt | 0.3036 | 0.3036 | met on the schematic |
| Period jitter, an estimate from .noise | at most 3 | 8.9224 | ps | ff_hot | 6.4909 | 8.9224 | missed on the schematic (stretch) |
| Static phase offset at the nominal trim code, reported beside the trimmed one | no limit | 14.881 | ps | tt | 3.6475 | 39.572 | measured on the schematic (stretch) |
| Whole loop on transistors, word 0 to word 1 (reference 184 ns late): output phase step error 8 us after the change | at most 1.5 | 0.0071 | deg | tt | 0.0071 | 0.0071 | met on the schematic |
| Phase margin of the pump's unity-gain dummy-branch buffer | at least 60 | 86.428 | deg | ss_cold | 86.428 | 93.022 | met on the schematic |
| Bias current within 5% of its final value after the supply reaches 90%, 1 us and 100 us ramps | at most 5 | 0.1 | us | tt | 0 | 0.1 | met on the schematic |
| UP current with the V-to-I input at 0 V, as a share of the locked pump current, so a stalled loop restarts | at least 5 | 8.1506 | % | ss_cold | 8.1506 | 14.202 | met on the schematic |
| Model against transistors, residual PFD error after the six-cycle start | at most 0.25 |  | ns |  |  |  | not measured |
| Self-checking bench of the logic around the loop model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95 with 5% derate, vco_clk at the VCO highest frequency | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| VCO frequency with vctrl at vdda, which the feedback divider is timed for | at most 650 | 618.7 | MHz | ff_hot | 434.26 | 618.7 | met on the schematic |
| Locked control voltage of the loaded VCO, inside the pump's compliance | at least 0.65, at most 1 | 0.71197 | V | ff_hot | 0.71197 | 0.89116 | met on the schematic |
| Word 13 to 0 through the logic and its output stage in transistors: rising ref edges in the two frames around the change | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Word 13 to 0 with fb on the first ref edge: second ref edge, one count later, to UP rising, so the PFD has re-armed | at most 1.5 | 0.6374 | ns | ss_cold | 0.3038 | 0.6374 | met on the schematic |

## Crossings

Each block's shortest bench at the crossings of signoff/crossings.toml, judged against the rows of signoff/phaseloop.toml. A row printed here as not met is listed in signoff/pending.

| Block | Bench | Crossing | Rows | Met |
|---|---|---|---|---|
| bias, loop_filter | bias_startup | ss_1v62_m40 | bias_start: met on the schematic: 0.1 us (at most 5) at ss_1v62_m40 | yes |
| bias, loop_filter | bias_startup | ff_1v62_85 | bias_start: met on the schematic: 0 us (at most 5) at ff_1v62_85 | yes |
| bias, loop_filter | bias_startup | ss_low_rc | bias_start: met on the schematic: 0.02 us (at most 5) at ss_low_rc | yes |
| bias, loop_filter | bias_startup | ff_high_rc | bias_start: met on the schematic: 0 us (at most 5) at ff_high_rc | yes |
| bias, loop_filter | bias_startup | sf | bias_start: met on the schematic: 0.1 us (at most 5) at sf | yes |
| bias, loop_filter | bias_startup | fs | bias_start: met on the schematic: 0 us (at most 5) at fs | yes |
| vco | vco_noise | ss_1v62_m40 | period_jitter: missed on the schematic: 6.518958 ps (at most 3) at ss_1v62_m40 | no |
| vco | vco_noise | ff_1v62_85 | period_jitter: missed on the schematic: 8.621474 ps (at most 3) at ff_1v62_85 | no |
| vco | vco_noise | ss_low_rc | period_jitter: missed on the schematic: 6.558148 ps (at most 3) at ss_low_rc | no |
| vco | vco_noise | ff_high_rc | period_jitter: missed on the schematic: 8.795599 ps (at most 3) at ff_high_rc | no |
| vco | vco_noise | sf | period_jitter: missed on the schematic: 7.827463 ps (at most 3) at sf | no |
| vco | vco_noise | fs | period_jitter: missed on the schematic: 7.902701 ps (at most 3) at fs | no |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_delay_ns: met on the schematic: 0.6374 ns (at most 1.5) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_delay_ns: met on the schematic: 0.419 ns (at most 1.5) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_low_rc | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_delay_ns: met on the schematic: 0.6377 ns (at most 1.5) at ss_low_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_high_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_delay_ns: met on the schematic: 0.3035 ns (at most 1.5) at ff_high_rc | yes |
| pfd | pfd_rearm | sf | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at sf | yes |
| pfd | pfd_rearm | sf | pfd_rearm_delay_ns: met on the schematic: 0.4133 ns (at most 1.5) at sf | yes |
| pfd | pfd_rearm | fs | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at fs | yes |
| pfd | pfd_rearm | fs | pfd_rearm_delay_ns: met on the schematic: 0.3965 ns (at most 1.5) at fs | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_match: met on the schematic: 0.0443692 % (at most 2) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_floor: met on the schematic: 9.1473 % (at least 5) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_match: met on the schematic: 0.0519924 % (at most 2) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_floor: met on the schematic: 13.9935 % (at least 5) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_match: met on the schematic: 0.0310992 % (at most 2) at ss_low_rc | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_floor: met on the schematic: 10.5641 % (at least 5) at ss_low_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_match: met on the schematic: 0.0883888 % (at most 2) at ff_high_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_floor: met on the schematic: 10.9124 % (at least 5) at ff_high_rc | yes |
| charge_pump | cp_compliance | sf | pump_match: met on the schematic: 0.0566236 % (at most 2) at sf | yes |
| charge_pump | cp_compliance | sf | pump_floor: met on the schematic: 11.2009 % (at least 5) at sf | yes |
| charge_pump | cp_compliance | fs | pump_match: met on the schematic: 0.0422343 % (at most 2) at fs | yes |
| charge_pump | cp_compliance | fs | pump_floor: met on the schematic: 12.9933 % (at least 5) at fs | yes |
| charge_pump | cp_buffer | ss_1v62_m40 | pump_buffer_stability: met on the schematic: 85.26643 deg (at least 60) at ss_1v62_m40 | yes |
| charge_pump | cp_buffer | ff_1v62_85 | pump_buffer_stability: met on the schematic: 93.31906 deg (at least 60) at ff_1v62_85 | yes |
| charge_pump | cp_buffer | ss_low_rc | pump_buffer_stability: met on the schematic: 82.95099 deg (at least 60) at ss_low_rc | yes |
| charge_pump | cp_buffer | ff_high_rc | pump_buffer_stability: met on the schematic: 99.48505 deg (at least 60) at ff_high_rc | yes |
| charge_pump | cp_buffer | sf | pump_buffer_stability: met on the schematic: 90.96397 deg (at least 60) at sf | yes |
| charge_pump | cp_buffer | fs | pump_buffer_stability: met on the schematic: 91.277 deg (at least 60) at fs | yes |

## Runs recorded once

These runs are too long for CI. The trim rows with samples are judged over the 20 samples.

| Run | Bench | Corner | Figures | Rows | Wall min |
|---|---|---|---|---|---|
| trim over 20 mismatch samples | trim | ss_cold | spo_after_ps = 15.268, spo_before_ps = 39.572 | spo_trimmed: met on the schematic: 15.268 ps (at least -20, at most 20) at ss_cold; spo_trimmed_mismatch: missed on the schematic: 56.2642 ps (at least -20, at most 20) at ss_cold sample 14; 20 values from -32.032 to 56.264, 10 outside; spo_untrimmed: measured on the schematic: 39.5719 ps (no limit) at ss_cold | 14.9 |
| trim over 20 mismatch samples | trim | ff_hot | spo_after_ps = -2.0882, spo_before_ps = 3.6475 | spo_trimmed: met on the schematic: -2.08818 ps (at least -20, at most 20) at ff_hot; spo_trimmed_mismatch: met on the schematic: -8.63073 ps (at least -20, at most 20) at ff_hot sample 12; 20 values from -8.6307 to 4.3471; spo_untrimmed: measured on the schematic: 3.64755 ps (no limit) at ff_hot | 16.2 |
| 184 ns long-way step, word 0 to 1 | loop_word | ss_cold | step_error_deg = 0.2732, locked_spread_deg = 0.0785 | analog_power: met on the schematic: 0.2484 mW (at most 1.5) at ss_cold; word_step: met on the schematic: 0.2732 deg (at most 1.5) at ss_cold | 34.7 |
| 184 ns long-way step, word 0 to 1 | loop_word | ff_hot | step_error_deg = 0.0599, locked_spread_deg = 0.0649 | analog_power: met on the schematic: 0.439 mW (at most 1.5) at ff_hot; word_step: met on the schematic: 0.0599 deg (at most 1.5) at ff_hot | 37.9 |
| start vctrl 1 mV off the tuned value | loop_start | tt | start_offset_mv=1.0 pfd_error_ns = 0.6363, start_error_ns = 2.0166; start_offset_mv=-1.0 pfd_error_ns = 0.1476, start_error_ns = 2.0004 | six_cycle_error: met on the schematic: 0.6363 ns (at most 1) at tt start_offset_mv=1.0; 2 values from 0.1476 to 0.6363; model_agreement: not measured: 2 of 2 runs gave no value: at tt start_offset_mv=1.0, no line 'model_difference_ns = number' was printed (only: start_error_ns, cycle1_error_ns, cycle2_error_ns, cycle3_error_ns, cycle4_error_ns, cycle5_error_ns, cycle6_error_ns, pfd_error_ns and 6 more); see build/signoff/phaseloop.sim.loop_start/spec/loop_start/tt_start_offset_mv_1.0/command.log; vco_fmax: met on the schematic: 568.65 MHz (at most 650) at tt start_offset_mv=1.0; 2 values from 568.65 to 568.65; locked_vctrl: met on the schematic: 0.76547 V (at least 0.65, at most 1) at tt start_offset_mv=1.0; 2 values from 0.76547 to 0.76547 | 17.6 |
