# Corners and crossings

Written by make corners (scripts/corners.py). Do not edit by hand.

Every run below is of commit 48832f5.

## Sign-off corners

The whole sign-off run of signoff/phaseloop.toml at tt, ss_cold and ff_hot, from make check.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Analog supply power, locked, typical | at most 1.5 | 0.3127 | mW | tt | 0.3127 | 0.3127 | met on the schematic |
| Whole loop on transistors, word 0 to word 1 (reference 184 ns late): output phase step error 8 us after the change | at most 1.5 | 0.0133 | deg | tt | 0.0133 | 0.0133 | met on the schematic |
| Whole loop started at the measured locked vctrl with fb 2 ns late, PFD error after six reference cycles | at most 1 | 0.265 | ns | ss_cold | 0.1123 | 0.265 | met on the schematic |
| Model against transistors, residual PFD error after the six-cycle start | at most 0.25 | 0.0294 | ns | ss_cold | 0.006 | 0.0294 | met on the schematic |
| Loop phase margin from measured Kvco and pump current (model) | at least 50 | 62.979 | deg | ff_hot | 62.979 | 63.577 | met on the schematic |
| Lock from enable to output phase within 2 degrees (model) | at most 20 | 6.4069 | us | ss_cold | 4.2069 | 6.4069 | met on the schematic |
| Peak output phase error against word 0 over all 64 words, 8 us after each change (model) | at most 1.5 | 0.29174 | deg | ss_cold | 0.0014468 | 0.29174 | met on the schematic |
| Worst setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95 with 5% derate, vco_clk at the VCO highest frequency | at least 0 | 0.113 | ns | tt | 0.113 | 0.113 | met |
| Routing and DRC violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench of the logic around the loop model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Static phase offset after trim at 27 C and 1.8 V, extracted core, nominal devices | at least -20, at most 20 | 9.3522 | ps | ff_hot | -1.6972 | 9.3522 | met on the schematic |
| Static phase offset after trim, 20 mismatch samples at typical, each trimmed on its own | at least -20, at most 20 | -8.2392 | ps | tt sample 16 | -8.2392 | 7.6494 | met on the schematic |
| Static phase offset at the nominal trim code, reported beside the trimmed one | no limit | 5.1748 | ps | tt | 5.1748 | 18.513 | measured on the schematic (stretch) |
| Change in UP minus DN current over pump output 0.5 to 1.1 V, as a share of pump current, extracted | at most 2 | 0.10754 | % | ff_hot | 0.056353 | 0.10754 | met on the schematic |
| UP current with the V-to-I input at 0 V, as a share of the locked pump current, so a stalled loop restarts | at least 5 | 8.1516 | % | ss_cold | 8.1516 | 14.203 | met on the schematic |
| Phase margin of the pump's unity-gain dummy-branch buffer | at least 60 | 86.126 | deg | ss_cold | 86.126 | 90.107 | met on the schematic |
| Bias current within 5% of its final value after the supply reaches 90%, 1 us and 100 us ramps | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| Period jitter, an estimate from .noise | at most 3 | 8.9236 | ps | ff_hot | 6.4883 | 8.9236 | missed on the schematic (stretch) |
| VCO frequency with vctrl at vdda, which the feedback divider is timed for | at most 650 | 618.69 | MHz | ff_hot | 434.25 | 618.69 | met on the schematic |
| Locked control voltage of the loaded VCO, inside the pump's compliance | at least 0.65, at most 1 | 0.71197 | V | ff_hot | 0.71197 | 0.89116 | met on the schematic |
| Word 13 to 0 through the logic and its output stage in transistors: rising ref edges in the two frames around the change | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Word 13 to 0 with fb on the first ref edge: second ref edge, one count later, to UP rising, so the PFD has re-armed | at most 1.5 | 0.6139 | ns | ss_cold | 0.3225 | 0.6139 | met on the schematic |
| Word 13 to 0: the two ref edges that the other pfd_rearm rows judge come one count (3.125 ns) apart, so the word 0 load has taken effect | at least 3.075, at most 3.175 | 3.1259 | ns | ff_hot | 3.1246 | 3.1259 | met on the schematic |
| Supply at which ena is released on the 100 us ramp, below the 1.62 V minimum with margin | at least 1.1, at most 1.5 | 1.3789 | V | ff_hot | 1.3153 | 1.3789 | met on the schematic |
| Supply at which ena is released on the 100 us ramp, 20 mismatch samples at typical | at least 1.1, at most 1.5 | 1.3849 | V | tt sample 5 | 1.2659 | 1.3849 | met on the schematic |
| Static phase offset after trim at 27 C and 1.8 V, then at ss_cold with the code held, 20 mismatch samples, extracted core | at least -20, at most 20 | 18.675 | ps | ss_cold sample 8 | -9.4683 | 18.675 | met on the schematic |
| Static phase offset after trim at 27 C and 1.8 V, then at ff_hot with the code held, 20 mismatch samples, extracted core | at least -20, at most 20 | 20.313 | ps | ff_hot sample 15 | 3.2351 | 20.313 | missed on the schematic |

```
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         25 of 26 items passed, 2063 s
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 311 s
SIGNOFF OPEN phaseloop (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The drawn core alone, from the whole sign-off run of signoff/core.toml beside it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| change of UP minus DN current over cpout 0.5 to 1.1 V with both switches on, against the pump current at 0.8 V | at most 2 | 0.10971 | % | ff_hot | 0.040245 | 0.10971 | met |
| UP and DN both high after coincident ref and fb edges, at the pump switch gates | at least 0.4, at most 1 | 0.47286 | ns | ff_hot | 0.47286 | 0.86611 | met |
| UP rise minus DN rise after coincident edges, at the pump switch gates | at least -10, at most 10 | 1.66 | ps | ss_cold | -0.63 | 1.66 | met |
| UPB fall minus DNB fall after coincident edges, at the pump switch gates | at least -10, at most 10 | 5.8 | ps | ss_cold | -1.12 | 5.8 | met |

```
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         1 of 1 items passed, 0 s
PASS  pex          2 of 2 items passed, 1 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  drc          2 of 2 items passed, 8 s
PASS  spec         5 of 5 items passed, 63 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 4 s
figures: pfd.area_um2=1036.3 charge_pump.area_um2=19400
SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
```

## Crossings

Each block's shortest bench at the crossings of scripts/crossings.toml, judged against the rows of signoff/phaseloop.toml. A row printed here as not met is listed in signoff/pending.

| Block | Bench | Crossing | Rows | Met |
|---|---|---|---|---|
| bias, loop_filter | bias_startup | ss_1v62_m40 | bias_start: not measured: 1 of 1 runs gave no value: at ss_1v62_m40, ngspice had not finished after 1 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.bias_startup/spec/bias_startup/ss_1v62_m40/run.log | no |
| bias, loop_filter | bias_startup | ss_1v62_m40 | power_on_release: not measured: 1 of 1 runs gave no value: at ss_1v62_m40, ngspice had not finished after 1 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.bias_startup/spec/bias_startup/ss_1v62_m40/run.log | no |
| bias, loop_filter | bias_startup | ss_1v62_m40 | power_on_release_mismatch: not measured: 2 of 20 runs gave no value: at ss_1v62_m40 sample 1, ngspice had not finished after 1 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.bias_startup/spec/bias_startup/ss_1v62_m40_sample_1/run.log | no |
| bias, loop_filter | bias_startup | ff_1v62_85 | bias_start: met on the schematic: 0 us (at most 5) at ff_1v62_85 | yes |
| bias, loop_filter | bias_startup | ff_1v62_85 | power_on_release: met on the schematic: 1.363768 V (at least 1.1, at most 1.5) at ff_1v62_85 | yes |
| bias, loop_filter | bias_startup | ff_1v62_85 | power_on_release_mismatch: met on the schematic: 1.407592 V (at least 1.1, at most 1.5) at ff_1v62_85 sample 5; 20 values from 1.2896 to 1.4076 | yes |
| bias, loop_filter | bias_startup | ss_low_rc | bias_start: met on the schematic: 0 us (at most 5) at ss_low_rc | yes |
| bias, loop_filter | bias_startup | ss_low_rc | power_on_release: met on the schematic: 1.328265 V (at least 1.1, at most 1.5) at ss_low_rc | yes |
| bias, loop_filter | bias_startup | ss_low_rc | power_on_release_mismatch: met on the schematic: 1.373181 V (at least 1.1, at most 1.5) at ss_low_rc sample 5; 20 values from 1.2652 to 1.3732 | yes |
| bias, loop_filter | bias_startup | ff_high_rc | bias_start: met on the schematic: 0 us (at most 5) at ff_high_rc | yes |
| bias, loop_filter | bias_startup | ff_high_rc | power_on_release: met on the schematic: 1.358733 V (at least 1.1, at most 1.5) at ff_high_rc | yes |
| bias, loop_filter | bias_startup | ff_high_rc | power_on_release_mismatch: met on the schematic: 1.402789 V (at least 1.1, at most 1.5) at ff_high_rc sample 5; 20 values from 1.285 to 1.4028 | yes |
| bias, loop_filter | bias_startup | sf | bias_start: met on the schematic: 0 us (at most 5) at sf | yes |
| bias, loop_filter | bias_startup | sf | power_on_release: met on the schematic: 1.319023 V (at least 1.1, at most 1.5) at sf | yes |
| bias, loop_filter | bias_startup | sf | power_on_release_mismatch: met on the schematic: 1.363499 V (at least 1.1, at most 1.5) at sf sample 5; 20 values from 1.2476 to 1.3635 | yes |
| bias, loop_filter | bias_startup | fs | bias_start: met on the schematic: 0 us (at most 5) at fs | yes |
| bias, loop_filter | bias_startup | fs | power_on_release: met on the schematic: 1.361456 V (at least 1.1, at most 1.5) at fs | yes |
| bias, loop_filter | bias_startup | fs | power_on_release_mismatch: met on the schematic: 1.406969 V (at least 1.1, at most 1.5) at fs sample 5; 20 values from 1.2867 to 1.407 | yes |
| vco | vco_noise | ss_1v62_m40 | period_jitter: not measured: 1 of 1 runs gave no value: at ss_1v62_m40, ngspice had not finished after 4 minutes (patience = 3 triples every time-out); see build/signoff/crossings.sim.vco_noise/spec/vco_noise/ss_1v62_m40/run.log | no |
| vco | vco_noise | ff_1v62_85 | period_jitter: missed on the schematic: 8.622414 ps (at most 3) at ff_1v62_85 | no |
| vco | vco_noise | ss_low_rc | period_jitter: missed on the schematic: 6.56123 ps (at most 3) at ss_low_rc | no |
| vco | vco_noise | ff_high_rc | period_jitter: missed on the schematic: 8.795281 ps (at most 3) at ff_high_rc | no |
| vco | vco_noise | sf | period_jitter: missed on the schematic: 7.821613 ps (at most 3) at sf | no |
| vco | vco_noise | fs | period_jitter: missed on the schematic: 7.901381 ps (at most 3) at fs | no |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_delay_ns: met on the schematic: 0.6141 ns (at most 1.5) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_spacing_ns: met on the schematic: 3.1247 ns (at least 3.075, at most 3.175) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_delay_ns: met on the schematic: 0.4325 ns (at most 1.5) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_spacing_ns: met on the schematic: 3.1246 ns (at least 3.075, at most 3.175) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_low_rc | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_delay_ns: met on the schematic: 0.6137 ns (at most 1.5) at ss_low_rc | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_spacing_ns: met on the schematic: 3.124 ns (at least 3.075, at most 3.175) at ss_low_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_high_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_delay_ns: met on the schematic: 0.3225 ns (at most 1.5) at ff_high_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_spacing_ns: met on the schematic: 3.1259 ns (at least 3.075, at most 3.175) at ff_high_rc | yes |
| pfd | pfd_rearm | sf | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at sf | yes |
| pfd | pfd_rearm | sf | pfd_rearm_delay_ns: met on the schematic: 0.4193 ns (at most 1.5) at sf | yes |
| pfd | pfd_rearm | sf | pfd_rearm_spacing_ns: met on the schematic: 3.1249 ns (at least 3.075, at most 3.175) at sf | yes |
| pfd | pfd_rearm | fs | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at fs | yes |
| pfd | pfd_rearm | fs | pfd_rearm_delay_ns: met on the schematic: 0.4089 ns (at most 1.5) at fs | yes |
| pfd | pfd_rearm | fs | pfd_rearm_spacing_ns: met on the schematic: 3.1273 ns (at least 3.075, at most 3.175) at fs | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_match: met on the schematic: 0.0538838 % (at most 2) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_floor: met on the schematic: 9.1481 % (at least 5) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_match: met on the schematic: 0.0936884 % (at most 2) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_floor: met on the schematic: 13.9953 % (at least 5) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_match: met on the schematic: 0.0424238 % (at most 2) at ss_low_rc | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_floor: met on the schematic: 10.5648 % (at least 5) at ss_low_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_match: met on the schematic: 0.106096 % (at most 2) at ff_high_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_floor: met on the schematic: 10.9138 % (at least 5) at ff_high_rc | yes |
| charge_pump | cp_compliance | sf | pump_match: met on the schematic: 0.0594791 % (at most 2) at sf | yes |
| charge_pump | cp_compliance | sf | pump_floor: met on the schematic: 11.2019 % (at least 5) at sf | yes |
| charge_pump | cp_compliance | fs | pump_match: met on the schematic: 0.0613121 % (at most 2) at fs | yes |
| charge_pump | cp_compliance | fs | pump_floor: met on the schematic: 12.9941 % (at least 5) at fs | yes |
| charge_pump | cp_buffer | ss_1v62_m40 | pump_buffer_stability: met on the schematic: 84.63095 deg (at least 60) at ss_1v62_m40 | yes |
| charge_pump | cp_buffer | ff_1v62_85 | pump_buffer_stability: met on the schematic: 89.38366 deg (at least 60) at ff_1v62_85 | yes |
| charge_pump | cp_buffer | ss_low_rc | pump_buffer_stability: met on the schematic: 82.174 deg (at least 60) at ss_low_rc | yes |
| charge_pump | cp_buffer | ff_high_rc | pump_buffer_stability: met on the schematic: 97.53655 deg (at least 60) at ff_high_rc | yes |
| charge_pump | cp_buffer | sf | pump_buffer_stability: met on the schematic: 89.57963 deg (at least 60) at sf | yes |
| charge_pump | cp_buffer | fs | pump_buffer_stability: met on the schematic: 90.12447 deg (at least 60) at fs | yes |

## Runs recorded once

These runs are too long for CI. The trim rows with samples are judged over the 20 samples.

| Run | Bench | Corner | Figures | Rows | Wall min |
|---|---|---|---|---|---|
| 184 ns long-way step, word 0 to 1 | loop_word | ss_cold | step_error_deg = 0.1252, locked_spread_deg = 0.1682 | analog_power: met on the schematic: 0.2546 mW (at most 1.5) at ss_cold; word_step: met on the schematic: 0.1252 deg (at most 1.5) at ss_cold | 48.2 |
| 184 ns long-way step, word 0 to 1 | loop_word | ff_hot | step_error_deg = 0.0366, locked_spread_deg = 0.1139 | analog_power: met on the schematic: 0.4523 mW (at most 1.5) at ff_hot; word_step: met on the schematic: 0.0366 deg (at most 1.5) at ff_hot | 50.7 |
| trim over 20 mismatch samples | trim | ss_cold | spo_after_ps = 7.698, spo_before_ps = 18.513 | spo_trimmed: met on the schematic: 7.698 ps (at least -20, at most 20) at ss_cold; spo_trimmed_mismatch: met on the schematic: 18.6746 ps (at least -20, at most 20) at ss_cold sample 8; 20 values from -9.4683 to 18.675; spo_untrimmed: measured on the schematic: 18.5128 ps (no limit) at ss_cold; spo_trimmed_mismatch_cold: met on the schematic: 18.6746 ps (at least -20, at most 20) at ss_cold sample 8; 20 values from -9.4683 to 18.675; spo_trimmed_mismatch_hot: met on the schematic: 18.6746 ps (at least -20, at most 20) at ss_cold sample 8; 20 values from -9.4683 to 18.675 | 44.1 |
| trim over 20 mismatch samples | trim | ff_hot | spo_after_ps = 9.3522, spo_before_ps = 14.914 | spo_trimmed: met on the schematic: 9.35225 ps (at least -20, at most 20) at ff_hot; spo_trimmed_mismatch: missed on the schematic: 20.3129 ps (at least -20, at most 20) at ff_hot sample 15; 20 values from 3.2351 to 20.313, 1 outside; spo_untrimmed: measured on the schematic: 14.9143 ps (no limit) at ff_hot; spo_trimmed_mismatch_cold: missed on the schematic: 20.3129 ps (at least -20, at most 20) at ff_hot sample 15; 20 values from 3.2351 to 20.313, 1 outside; spo_trimmed_mismatch_hot: missed on the schematic: 20.3129 ps (at least -20, at most 20) at ff_hot sample 15; 20 values from 3.2351 to 20.313, 1 outside | 41.9 |
| start vctrl 1 mV off the tuned value | loop_start | tt | start_offset_mv=1.0 pfd_error_ns = 0.6396, start_error_ns = 2.0005, model_difference_ns = 0.0279; start_offset_mv=-1.0 pfd_error_ns = 0.1359, start_error_ns = 1.9972, model_difference_ns = 0.026 | six_cycle_error: met on the schematic: 0.6396 ns (at most 1) at tt start_offset_mv=1.0; 2 values from 0.1359 to 0.6396; model_agreement: met on the schematic: 0.0279 ns (at most 0.25) at tt start_offset_mv=1.0; 2 values from 0.026 to 0.0279; vco_fmax: met on the schematic: 568.65 MHz (at most 650) at tt start_offset_mv=1.0; 2 values from 568.65 to 568.65; locked_vctrl: met on the schematic: 0.76547 V (at least 0.65, at most 1) at tt start_offset_mv=1.0; 2 values from 0.76547 to 0.76547 | 6.5 |
| model on loop_word's step, against its word run | model_step | tt | model_step_error_deg = 0.0139, transistor_step_error_deg = 0.0133, cycle1_model_ns = 115.06, cycle1_transistor_ns = 122.55, cycle2_model_ns = -84.945, cycle2_transistor_ns = -77.449, cycle3_model_ns = -8.9287, cycle3_transistor_ns = 2.8604, cycle4_model_ns = 27.04, cycle4_transistor_ns = 31.973, cycle5_model_ns = 32.394, cycle5_transistor_ns = 38.865, cycle6_model_ns = 28.908, cycle6_transistor_ns = 36.096, cycle7_model_ns = 23.086, cycle7_transistor_ns = 29.753, cycle8_model_ns = 17.394, cycle8_transistor_ns = 22.304, cycle9_model_ns = 12.656, cycle9_transistor_ns = 15.472, cycle10_model_ns = 8.9974, cycle10_transistor_ns = 9.9 | none judged here | 1.3 |
