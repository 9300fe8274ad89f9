# Corners and crossings

Written by make corners (scripts/corners.py). Do not edit by hand.

Every run below is of commit 21f1deb.

## Sign-off corners

The whole sign-off run of signoff/phaseloop.toml at tt, ss_cold and ff_hot, from make check.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Analog supply power, locked, typical | at most 1.5 | 0.3121 | mW | tt | 0.3121 | 0.3121 | met on the schematic |
| Whole loop on transistors, word 0 to word 1 (reference 184 ns late): output phase step error 8 us after the change | at most 1.5 | 0.0291 | deg | tt | 0.0291 | 0.0291 | met on the schematic |
| Whole loop started at the measured locked vctrl with fb 2 ns late, PFD error after six reference cycles | at most 1 | 0.2777 | ns | ss_cold | 0.1246 | 0.2777 | met on the schematic |
| Model against transistors, residual PFD error after the six-cycle start | at most 0.25 | 0.0283 | ns | ss_cold | 0.0105 | 0.0283 | met on the schematic |
| Loop phase margin from measured Kvco and pump current (model) | at least 50 | 62.979 | deg | ff_hot | 62.979 | 63.578 | met on the schematic |
| Lock from enable to output phase within 2 degrees (model) | at most 20 | 6.4069 | us | ss_cold | 4.2069 | 6.4069 | met on the schematic |
| Peak output phase error against word 0 over all 64 words, 8 us after each change (model) | at most 1.5 | 0.29148 | deg | ss_cold | 0.0013665 | 0.29148 | met on the schematic |
| Worst setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95 with 5% derate, vco_clk at the VCO highest frequency | at least 0 | 0.113 | ns | tt | 0.113 | 0.113 | met |
| Routing and DRC violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench of the logic around the loop model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Static phase offset after trim at 27 C and 1.8 V, extracted core, nominal devices | at least -20, at most 20 | 5.4372 | ps | ss_cold | 1.1012 | 5.4372 | met on the schematic |
| Static phase offset after trim, 20 mismatch samples at typical, each trimmed on its own | at least -20, at most 20 | -3.2534 | ps | tt sample 12 | -3.2534 | 2.6063 | met on the schematic |
| Static phase offset at the nominal trim code, reported beside the trimmed one | no limit | 8.053 | ps | tt | 8.053 | 15.133 | measured on the schematic (stretch) |
| Change in UP minus DN current over pump output 0.5 to 1.1 V, as a share of pump current, extracted | at most 2 | 0.064084 | % | ss_cold | 0.047194 | 0.064084 | met on the schematic |
| UP current with the V-to-I input at 0 V, as a share of the locked pump current, so a stalled loop restarts | at least 5 | 8.1505 | % | ss_cold | 8.1505 | 14.202 | met on the schematic |
| Phase margin of the pump's unity-gain dummy-branch buffer | at least 60 | 85.931 | deg | ss_cold | 85.931 | 92.076 | met on the schematic |
| Bias current within 5% of its final value after the supply reaches 90%, 1 us and 100 us ramps | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| Period jitter, an estimate from .noise | at most 3 | 8.9236 | ps | ff_hot | 6.4883 | 8.9236 | missed on the schematic (stretch) |
| VCO frequency with vctrl at vdda, which the feedback divider is timed for | at most 650 | 618.69 | MHz | ff_hot | 434.25 | 618.69 | met on the schematic |
| Locked control voltage of the loaded VCO, inside the pump's compliance | at least 0.65, at most 1 | 0.71197 | V | ff_hot | 0.71197 | 0.89116 | met on the schematic |
| Word 13 to 0 through the logic and its output stage in transistors: rising ref edges in the two frames around the change | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Word 13 to 0 with fb on the first ref edge: second ref edge, one count later, to UP rising, so the PFD has re-armed | at most 1.5 | 0.6016 | ns | ss_cold | 0.3128 | 0.6016 | met on the schematic |
| Supply at which ena is released on the 100 us ramp, below the 1.62 V minimum with margin | at least 1.1, at most 1.5 | 1.3789 | V | ff_hot | 1.3153 | 1.3789 | met on the schematic |
| Supply at which ena is released on the 100 us ramp, 20 mismatch samples at typical | at least 1.1, at most 1.5 | 1.3849 | V | tt sample 5 | 1.2659 | 1.3849 | met on the schematic |

```
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows, on transistor benches and on a real-number loop model, and has no Liberty view
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         23 of 23 items passed, 1580 s
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 365 s
SIGNOFF PASS phaseloop: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The drawn core alone, from the whole sign-off run of signoff/core.toml beside it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| change of UP minus DN current over cpout 0.5 to 1.1 V with both switches on, against the pump current at 0.8 V | at most 2 | 0.072175 | % | ff_hot | 0.036358 | 0.072175 | met |
| UP and DN both high after coincident ref and fb edges, at the pump switch gates | at least 0.4, at most 1 | 0.47703 | ns | ff_hot | 0.47703 | 0.87185 | met |
| UP rise minus DN rise after coincident edges, at the pump switch gates | at least -10, at most 10 | -4.75 | ps | ss_cold | -4.75 | -3.2 | met |
| UPB fall minus DNB fall after coincident edges, at the pump switch gates | at least -10, at most 10 | -1.82 | ps | ff_hot | -1.82 | 0.01 | met |

```
N/A   lef          no block is handed over with a LEF
PASS  lock         1 of 1 items passed, 0 s
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          2 of 2 items passed, 2 s
PASS  lvs          2 of 2 items passed, 2 s
PASS  drc          2 of 2 items passed, 6 s
PASS  spec         5 of 5 items passed, 56 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 4 s
figures: pfd.area_um2=1036.3 charge_pump.area_um2=19217
SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
```

## Crossings

Each block's shortest bench at the crossings of scripts/crossings.toml, judged against the rows of signoff/phaseloop.toml. A row printed here as not met is listed in signoff/pending.

| Block | Bench | Crossing | Rows | Met |
|---|---|---|---|---|
| bias, loop_filter | bias_startup | ss_1v62_m40 | bias_start: met on the schematic: 0 us (at most 5) at ss_1v62_m40 | yes |
| bias, loop_filter | bias_startup | ss_1v62_m40 | power_on_release: met on the schematic: 1.32087 V (at least 1.1, at most 1.5) at ss_1v62_m40 | yes |
| bias, loop_filter | bias_startup | ss_1v62_m40 | power_on_release_mismatch: met on the schematic: 1.365813 V (at least 1.1, at most 1.5) at ss_1v62_m40 sample 5; 20 values from 1.2578 to 1.3658 | yes |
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
| vco | vco_noise | ss_1v62_m40 | period_jitter: missed on the schematic: 6.518263 ps (at most 3) at ss_1v62_m40 | no |
| vco | vco_noise | ff_1v62_85 | period_jitter: missed on the schematic: 8.622414 ps (at most 3) at ff_1v62_85 | no |
| vco | vco_noise | ss_low_rc | period_jitter: missed on the schematic: 6.56123 ps (at most 3) at ss_low_rc | no |
| vco | vco_noise | ff_high_rc | period_jitter: missed on the schematic: 8.795281 ps (at most 3) at ff_high_rc | no |
| vco | vco_noise | sf | period_jitter: missed on the schematic: 7.821613 ps (at most 3) at sf | no |
| vco | vco_noise | fs | period_jitter: missed on the schematic: 7.901381 ps (at most 3) at fs | no |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ss_1v62_m40 | pfd_rearm_delay_ns: met on the schematic: 0.6016 ns (at most 1.5) at ss_1v62_m40 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ff_1v62_85 | pfd_rearm_delay_ns: met on the schematic: 0.4219 ns (at most 1.5) at ff_1v62_85 | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ss_low_rc | yes |
| pfd | pfd_rearm | ss_low_rc | pfd_rearm_delay_ns: met on the schematic: 0.6016 ns (at most 1.5) at ss_low_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at ff_high_rc | yes |
| pfd | pfd_rearm | ff_high_rc | pfd_rearm_delay_ns: met on the schematic: 0.3128 ns (at most 1.5) at ff_high_rc | yes |
| pfd | pfd_rearm | sf | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at sf | yes |
| pfd | pfd_rearm | sf | pfd_rearm_delay_ns: met on the schematic: 0.4084 ns (at most 1.5) at sf | yes |
| pfd | pfd_rearm | fs | pfd_rearm_edges: met on the schematic: 2 (at least 2, at most 2) at fs | yes |
| pfd | pfd_rearm | fs | pfd_rearm_delay_ns: met on the schematic: 0.4002 ns (at most 1.5) at fs | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_match: met on the schematic: 0.0443692 % (at most 2) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ss_1v62_m40 | pump_floor: met on the schematic: 9.1473 % (at least 5) at ss_1v62_m40 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_match: met on the schematic: 0.0519922 % (at most 2) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ff_1v62_85 | pump_floor: met on the schematic: 13.9936 % (at least 5) at ff_1v62_85 | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_match: met on the schematic: 0.0310996 % (at most 2) at ss_low_rc | yes |
| charge_pump | cp_compliance | ss_low_rc | pump_floor: met on the schematic: 10.564 % (at least 5) at ss_low_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_match: met on the schematic: 0.088387 % (at most 2) at ff_high_rc | yes |
| charge_pump | cp_compliance | ff_high_rc | pump_floor: met on the schematic: 10.9125 % (at least 5) at ff_high_rc | yes |
| charge_pump | cp_compliance | sf | pump_match: met on the schematic: 0.0566235 % (at most 2) at sf | yes |
| charge_pump | cp_compliance | sf | pump_floor: met on the schematic: 11.2009 % (at least 5) at sf | yes |
| charge_pump | cp_compliance | fs | pump_match: met on the schematic: 0.0422347 % (at most 2) at fs | yes |
| charge_pump | cp_compliance | fs | pump_floor: met on the schematic: 12.9931 % (at least 5) at fs | yes |
| charge_pump | cp_buffer | ss_1v62_m40 | pump_buffer_stability: met on the schematic: 84.57796 deg (at least 60) at ss_1v62_m40 | yes |
| charge_pump | cp_buffer | ff_1v62_85 | pump_buffer_stability: met on the schematic: 92.49805 deg (at least 60) at ff_1v62_85 | yes |
| charge_pump | cp_buffer | ss_low_rc | pump_buffer_stability: met on the schematic: 82.24887 deg (at least 60) at ss_low_rc | yes |
| charge_pump | cp_buffer | ff_high_rc | pump_buffer_stability: met on the schematic: 98.56467 deg (at least 60) at ff_high_rc | yes |
| charge_pump | cp_buffer | sf | pump_buffer_stability: met on the schematic: 90.18464 deg (at least 60) at sf | yes |
| charge_pump | cp_buffer | fs | pump_buffer_stability: met on the schematic: 90.59526 deg (at least 60) at fs | yes |

## Runs recorded once

These runs are too long for CI. The trim rows with samples are judged over the 20 samples.

| Run | Bench | Corner | Figures | Rows | Wall min |
|---|---|---|---|---|---|
| 184 ns long-way step, word 0 to 1 | loop_word | ss_cold | step_error_deg = 0.092, locked_spread_deg = 0.1576 | analog_power: met on the schematic: 0.2541 mW (at most 1.5) at ss_cold; word_step: met on the schematic: 0.092 deg (at most 1.5) at ss_cold | 24.7 |
| 184 ns long-way step, word 0 to 1 | loop_word | ff_hot | step_error_deg = 0.0552, locked_spread_deg = 0.1862 | analog_power: met on the schematic: 0.4515 mW (at most 1.5) at ff_hot; word_step: met on the schematic: 0.0552 deg (at most 1.5) at ff_hot | 27.7 |
| trim over 20 mismatch samples | trim | ss_cold | spo_after_ps = 5.4372, spo_before_ps = 15.133 | spo_trimmed: met on the schematic: 5.43723 ps (at least -20, at most 20) at ss_cold; spo_trimmed_mismatch: missed on the schematic: 62.3113 ps (at least -20, at most 20) at ss_cold sample 7; 20 values from -37.857 to 62.311, 8 outside; spo_untrimmed: measured on the schematic: 15.1326 ps (no limit) at ss_cold | 22.4 |
| trim over 20 mismatch samples | trim | ff_hot | spo_after_ps = 3.8274, spo_before_ps = 14.171 | spo_trimmed: met on the schematic: 3.82738 ps (at least -20, at most 20) at ff_hot; spo_trimmed_mismatch: met on the schematic: 11.9018 ps (at least -20, at most 20) at ff_hot sample 5; 20 values from -1.9969 to 11.902; spo_untrimmed: measured on the schematic: 14.1711 ps (no limit) at ff_hot | 25.2 |
| start vctrl 1 mV off the tuned value | loop_start | tt | start_offset_mv=1.0 pfd_error_ns = 0.6613, start_error_ns = 2.0221, model_difference_ns = 0.0387; start_offset_mv=-1.0 pfd_error_ns = 0.141, start_error_ns = 1.9998, model_difference_ns = 0.0099 | six_cycle_error: met on the schematic: 0.6613 ns (at most 1) at tt start_offset_mv=1.0; 2 values from 0.141 to 0.6613; model_agreement: met on the schematic: 0.0387 ns (at most 0.25) at tt start_offset_mv=1.0; 2 values from 0.0099 to 0.0387; vco_fmax: met on the schematic: 568.65 MHz (at most 650) at tt start_offset_mv=1.0; 2 values from 568.65 to 568.65; locked_vctrl: met on the schematic: 0.76547 V (at least 0.65, at most 1) at tt start_offset_mv=1.0; 2 values from 0.76547 to 0.76547 | 8.0 |
| model on loop_word's step, against its word run | model_step | tt | model_step_error_deg = 0.0138, transistor_step_error_deg = 0.0291, cycle1_model_ns = 115.05, cycle1_transistor_ns = 122.42, cycle2_model_ns = -84.947, cycle2_transistor_ns = -77.58, cycle3_model_ns = -8.9298, cycle3_transistor_ns = 2.6186, cycle4_model_ns = 27.031, cycle4_transistor_ns = 31.91, cycle5_model_ns = 32.384, cycle5_transistor_ns = 39.376, cycle6_model_ns = 28.898, cycle6_transistor_ns = 36.897, cycle7_model_ns = 23.076, cycle7_transistor_ns = 30.766, cycle8_model_ns = 17.384, cycle8_transistor_ns = 23.193, cycle9_model_ns = 12.646, cycle9_transistor_ns = 16.096, cycle10_model_ns = 8.988, cycle10_transistor_ns = 10.24 | none judged here | 1.3 |
