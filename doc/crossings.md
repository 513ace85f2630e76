# Crossings of the ranges

Written by `make crossings` (measure/crossings.py), which runs each block's shortest benches with `signoff sim` at the crossings of the specification's ranges that the five locked corners leave out (verif/crossings.toml), and the sampling switches' on-resistance bench at slow_cold, slow_hot and fast_hot. Every line below each case is signoff's own output for that run, misses included. The netlists are those that signoff/skasegadc.toml names (schematic or extracted, as each line says). Started 2026-12-27 06:12 UTC.

| Case | Process, supply, temperature, passives | Benches |
|---|---|---|
| slow_cold_high_supply | ss, 1.98 V, -20 C, low resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| slow_hot_high_supply | ss, 1.98 V, 85 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_cold_low_supply | tt, 1.62 V, -20 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_cold_high_supply | tt, 1.98 V, -20 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_hot_low_supply | tt, 1.62 V, 85 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_hot_high_supply | tt, 1.98 V, 85 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fast_high_resistors | ff, 1.98 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| slow_low_resistors | ss, 1.62 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_cold_low_supply_low_resistors | sf, 1.62 V, -20 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_cold_low_supply_high_resistors | sf, 1.62 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_hot_low_supply_low_resistors | sf, 1.62 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_hot_low_supply_high_resistors | sf, 1.62 V, 85 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_cold_high_supply_low_resistors | sf, 1.98 V, -20 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_cold_high_supply_high_resistors | sf, 1.98 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_hot_high_supply_low_resistors | sf, 1.98 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| sf_hot_high_supply_high_resistors | sf, 1.98 V, 85 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_cold_low_supply_low_resistors | fs, 1.62 V, -20 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_cold_low_supply_high_resistors | fs, 1.62 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_hot_low_supply_low_resistors | fs, 1.62 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_hot_low_supply_high_resistors | fs, 1.62 V, 85 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_cold_high_supply_low_resistors | fs, 1.98 V, -20 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_cold_high_supply_high_resistors | fs, 1.98 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_hot_high_supply_low_resistors | fs, 1.98 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fs_hot_high_supply_high_resistors | fs, 1.98 V, 85 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| slow_cold | a locked corner | switch_resistance |
| slow_hot | a locked corner | switch_resistance |
| fast_hot | a locked corner | switch_resistance |

## slow_cold_high_supply

signoff sim exited with 1.

```
dac_linearity slow_cold_high_supply: sat_margin_p_source_mv=59.942, sat_margin_p_cascode_mv=106.68, sat_margin_p_divider_mv=85.615, sat_margin_p_half_source_mv=74.637, sat_margin_p_half_cascode_mv=299.81, sat_margin_n_source_mv=127.82, sat_margin_n_cascode_mv=131.9, sat_margin_n_divider_mv=257.55, sat_margin_n_half_source_mv=125.87, sat_margin_n_half_cascode_mv=454.84, sat_margin_min_mv=59.942, dnl_max_lsb=0.098404, inl_max_lsb=0.25285, lsb_mv=3.121, monotonic=1, gain_p_error_lsb=-0.03457, gain_n_error_lsb=-0.11173, gain_error_max_lsb=0.11173
dac_step slow_cold_high_supply: strobe_error=8.5167e-06..9.3734e-05, trial_error=3.2779e-06..9.3655e-05, last_outside=3.0305e-08..4.1003e-08, sum_peak=0.14483..0.15453, sequence_trial_up=9.3655e-05, sequence_trial_down=0.00068086, sequence_last_up=3.0305e-08, sequence_last_down=1.436e-07, sequence_sum_peak=0.15453, settle_up_ns=20.28, settle_down_ns=30.978, settle_ns=30.978, residue_up_lsb=0.02997, residue_down_lsb=0.0010489, residue_lsb=0.02997, strobe_residue_lsb=0.029995, sequence_settle_ns=33.578, sequence_residue_lsb=0.21788, sum_excursion_mv=154.53
iv_loop slow_cold_high_supply: ugf_hz=7.05e+07..9.342e+07, phase_c=-106.85..-98.516, return_word=-5.4581..-2.8698, pm_deg=73.148, ugf_mhz=70.5, gm_db=7.4064, return_min_db=-5.4581
bias_loop slow_cold_high_supply: feedback_error_mv=-0.077791, ugf_hz=1.9528e+06, phase_at_ugf=-110.11, pm_deg=69.895, ugf_mhz=1.9528, loop_gain_db=71.235
autozero_loop slow_cold_high_supply: ugf_track=1.5559e+07, phase_track=-87.901, ugf_reset=1.5264e+07, phase_reset=-93.703, pm_deg=86.297, ugf_mhz=15.264
bias_startup slow_cold_high_supply: startup_source_p_us=4.535, source_p_ua=127.51, startup_reference_us=4.3886, startup_source_n_us=5.3986, source_n_ua=127.28, startup_us=5.3986, feedback_v=0.89992
dac_psrr slow_cold_high_supply: iv_supply_ua=409.87, psrr_db=37.245
dac_step slow_cold_high_supply vdd=1.98: strobe_error=8.5167e-06..9.3734e-05, trial_error=3.2779e-06..9.3655e-05, last_outside=3.0305e-08..4.1003e-08, sum_peak=0.14483..0.15453, sequence_trial_up=9.3655e-05, sequence_trial_down=0.00068086, sequence_last_up=3.0305e-08, sequence_last_down=1.436e-07, sequence_sum_peak=0.15453, settle_up_ns=20.28, settle_down_ns=30.978, settle_ns=30.978, residue_up_lsb=0.02997, residue_down_lsb=0.0010489, residue_lsb=0.02997, strobe_residue_lsb=0.029995, sequence_settle_ns=33.578, sequence_residue_lsb=0.21788, sum_excursion_mv=154.53
comparator_decision slow_cold_high_supply: first=-2.6721e-07..1.98, second=-4.5547e-05..1.98, delay_first=5.0718e-10..5.4086e-10, delay_second=5.4925e-10..7.1563e-10, first_level_lsb=-0.53577..-0.53577, second_level_lsb=1.318, level_down=-64.513, overdrive_down_lsb=0.51262, level_up=63.279, overdrive_up_lsb=-0.27916, decision_errors=0, t_decision_ns=0.71563
switch_resistance slow_cold_high_supply: s1_ron_min_ohm=75.161, s1_ron_max_ohm=78.838, s2_ron_min_ohm=75.614, s2_ron_max_ohm=80.054, ron_max_ohm=80.054
row dac_inl, met on the schematic: 0.252852 LSB (at most 1) at slow_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.252852 LSB (at most 0.5) at slow_cold_high_supply
row dac_settling, met on the schematic: 30.9779 ns (at most 45) at slow_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 73.1478 deg (at least 55) at slow_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 69.8947 deg (at least 55) at slow_cold_high_supply
row autozero_phase_margin, met on the schematic: 86.2967 deg (at least 55) at slow_cold_high_supply
row bias_startup, met on the schematic: 5.3986 us (at most 10) at slow_cold_high_supply
row dac_psrr, met on the schematic: 37.2452 dB (at least 30) at slow_cold_high_supply
row dac_saturation_margin, met on the schematic: 59.942 mV (at least 15) at slow_cold_high_supply
row dac_gain_error, met on the schematic: 0.111726 LSB (at most 0.127) at slow_cold_high_supply
row dac_step_residue, met on the schematic: 0.0299697 LSB (at most 0.1) at slow_cold_high_supply
row dac_settling_slow_hot_high_supply, met on the schematic: 30.9779 ns (at most 45) at slow_cold_high_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 7.40642 dB (at least 10) at slow_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at slow_cold_high_supply
row comparator_decision_time, met on the schematic: 0.715632 ns (at most 12) at slow_cold_high_supply
row sampling_switch_resistance, met on the schematic: 80.0541 Ohm (at most 13000) at slow_cold_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/slow_cold_high_supply/spec
```

## slow_hot_high_supply

signoff sim exited with 1.

```
dac_linearity slow_hot_high_supply: sat_margin_p_source_mv=66.816, sat_margin_p_cascode_mv=73.001, sat_margin_p_divider_mv=80.261, sat_margin_p_half_source_mv=89.33, sat_margin_p_half_cascode_mv=272.13, sat_margin_n_source_mv=118.47, sat_margin_n_cascode_mv=119.52, sat_margin_n_divider_mv=205.52, sat_margin_n_half_source_mv=121.96, sat_margin_n_half_cascode_mv=404.38, sat_margin_min_mv=66.816, dnl_max_lsb=0.099618, inl_max_lsb=0.25853, lsb_mv=3.1218, monotonic=1, gain_p_error_lsb=-0.012103, gain_n_error_lsb=-0.076588, gain_error_max_lsb=0.076588
dac_step slow_hot_high_supply: strobe_error=3.1094e-05..0.00013561, trial_error=5.5912e-05..0.00011273, last_outside=3.8338e-08..5.5352e-08, sum_peak=0.14165..0.14974, sequence_trial_up=0.00011273, sequence_trial_down=0.0007306, sequence_last_up=3.8338e-08, sequence_last_down=1.6122e-07, sequence_sum_peak=0.14974, settle_up_ns=28.313, settle_down_ns=45.327, settle_ns=45.327, residue_up_lsb=0.036073, residue_down_lsb=0.017892, residue_lsb=0.036073, strobe_residue_lsb=0.043394, sequence_settle_ns=51.197, sequence_residue_lsb=0.23379, sum_excursion_mv=149.74
iv_loop slow_hot_high_supply: ugf_hz=4.8982e+07..6.8151e+07, phase_c=-108.12..-98.728, return_word=-5.5229..-3.0883, pm_deg=71.88, ugf_mhz=48.982, gm_db=7.2846, return_min_db=-5.5229
bias_loop slow_hot_high_supply: feedback_error_mv=0.029098, ugf_hz=1.4798e+06, phase_at_ugf=-109.09, pm_deg=70.905, ugf_mhz=1.4798, loop_gain_db=70.326
autozero_loop slow_hot_high_supply: ugf_track=1.2223e+07, phase_track=-93.735, ugf_reset=1.2148e+07, phase_reset=-98.393, pm_deg=81.607, ugf_mhz=12.148
bias_startup slow_hot_high_supply: startup_source_p_us=4.5629, source_p_ua=127.53, startup_reference_us=4.1229, startup_source_n_us=5.5468, source_n_ua=127.34, startup_us=5.5468, feedback_v=0.90003
dac_psrr slow_hot_high_supply: iv_supply_ua=442.19, psrr_db=37.239
dac_step slow_hot_high_supply vdd=1.98: strobe_error=3.1094e-05..0.00013561, trial_error=5.5912e-05..0.00011273, last_outside=3.8338e-08..5.5352e-08, sum_peak=0.14165..0.14974, sequence_trial_up=0.00011273, sequence_trial_down=0.0007306, sequence_last_up=3.8338e-08, sequence_last_down=1.6122e-07, sequence_sum_peak=0.14974, settle_up_ns=28.313, settle_down_ns=45.327, settle_ns=45.327, residue_up_lsb=0.036073, residue_down_lsb=0.017892, residue_lsb=0.036073, strobe_residue_lsb=0.043394, sequence_settle_ns=51.197, sequence_residue_lsb=0.23379, sum_excursion_mv=149.74
comparator_decision slow_hot_high_supply: first=-5.1289e-08..1.98, second=2.9665e-05..1.98, delay_first=5.4828e-10..5.6578e-10, delay_second=5.7468e-10..1.6417e-08, first_level_lsb=-0.52872..-0.52871, second_level_lsb=1.3327..1.3327, level_down=-64.545, overdrive_down_lsb=0.5451, level_up=63.307, overdrive_up_lsb=-0.30656, decision_errors=1, t_decision_ns=16.417
switch_resistance slow_hot_high_supply: s1_ron_min_ohm=98.572, s1_ron_max_ohm=104.28, s2_ron_min_ohm=99.514, s2_ron_max_ohm=105.34, ron_max_ohm=105.34
row dac_inl, met on the schematic: 0.258525 LSB (at most 1) at slow_hot_high_supply
row dac_inl_stretch, met on the schematic: 0.258525 LSB (at most 0.5) at slow_hot_high_supply
row dac_settling, missed on the schematic: 45.327 ns (at most 45) at slow_hot_high_supply
row iv_amp_phase_margin, met on the schematic: 71.8803 deg (at least 55) at slow_hot_high_supply
row bias_amp_phase_margin, met on the schematic: 70.9054 deg (at least 55) at slow_hot_high_supply
row autozero_phase_margin, met on the schematic: 81.6069 deg (at least 55) at slow_hot_high_supply
row bias_startup, met on the schematic: 5.54682 us (at most 10) at slow_hot_high_supply
row dac_psrr, met on the schematic: 37.2391 dB (at least 30) at slow_hot_high_supply
row dac_saturation_margin, met on the schematic: 66.8157 mV (at least 15) at slow_hot_high_supply
row dac_gain_error, met on the schematic: 0.0765883 LSB (at most 0.127) at slow_hot_high_supply
row dac_step_residue, met on the schematic: 0.0360725 LSB (at most 0.1) at slow_hot_high_supply
row dac_settling_slow_hot_high_supply, missed on the schematic: 45.327 ns (at most 45) at slow_hot_high_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 7.28464 dB (at least 10) at slow_hot_high_supply
row comparator_decision, missed on the schematic: 1 (at most 0) at slow_hot_high_supply
row comparator_decision_time, missed on the schematic: 16.4172 ns (at most 12) at slow_hot_high_supply
row sampling_switch_resistance, met on the schematic: 105.337 Ohm (at most 13000) at slow_hot_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/slow_hot_high_supply/spec
```

## typical_cold_low_supply

signoff sim exited with 1.

```
dac_linearity typical_cold_low_supply: sat_margin_p_source_mv=62.55, sat_margin_p_cascode_mv=172.52, sat_margin_p_divider_mv=96.689, sat_margin_p_half_source_mv=79.938, sat_margin_p_half_cascode_mv=394.43, sat_margin_n_source_mv=107.76, sat_margin_n_cascode_mv=134.73, sat_margin_n_divider_mv=232.79, sat_margin_n_half_source_mv=113.22, sat_margin_n_half_cascode_mv=479.74, sat_margin_min_mv=62.55, dnl_max_lsb=0.090534, inl_max_lsb=0.095517, lsb_mv=3.1237, monotonic=1, gain_p_error_lsb=-0.038433, gain_n_error_lsb=-0.03902, gain_error_max_lsb=0.03902
dac_step typical_cold_low_supply: strobe_error=2.5728e-05..0.00016786, trial_error=2.2314e-05..0.00016523, last_outside=2.7627e-08..3.4207e-08, sum_peak=0.14168..0.14681, sequence_trial_up=2.2314e-05, sequence_trial_down=0.0007627, sequence_last_up=2.7627e-08, sequence_last_down=1.422e-07, sequence_sum_peak=0.14681, settle_up_ns=17.602, settle_down_ns=24.182, settle_ns=24.182, residue_up_lsb=0.0071406, residue_down_lsb=0.052873, residue_lsb=0.052873, strobe_residue_lsb=0.053714, sequence_settle_ns=32.179, sequence_residue_lsb=0.24406, sum_excursion_mv=146.81
iv_loop typical_cold_low_supply: ugf_hz=6.3931e+07..9.3465e+07, phase_c=-109.32..-100.48, return_word=-6.4938..-3.0329, pm_deg=70.683, ugf_mhz=63.931, gm_db=6.338, return_min_db=-6.4938
bias_loop typical_cold_low_supply: feedback_error_mv=-0.11007, ugf_hz=1.9758e+06, phase_at_ugf=-114.35, pm_deg=65.653, ugf_mhz=1.9758, loop_gain_db=51.675
autozero_loop typical_cold_low_supply: ugf_track=1.5346e+07, phase_track=-96.745, ugf_reset=1.5083e+07, phase_reset=-101.52, pm_deg=78.484, ugf_mhz=15.083
bias_startup typical_cold_low_supply: startup_source_p_us=4.905, source_p_ua=127.51, startup_reference_us=5.095, startup_source_n_us=6.5722, source_n_ua=127.4, startup_us=6.5722, feedback_v=0.89989
dac_psrr typical_cold_low_supply: iv_supply_ua=366.47, psrr_db=33.6
dac_step typical_cold_low_supply vdd=1.98: strobe_error=7.038e-05..0.00014458, trial_error=5.8847e-05..0.00012787, last_outside=2.5863e-08..4.2508e-08, sum_peak=0.13921..0.14857, sequence_trial_up=0.00012787, sequence_trial_down=0.00068105, sequence_last_up=2.5863e-08, sequence_last_down=1.4579e-07, sequence_sum_peak=0.14857, settle_up_ns=15.838, settle_down_ns=32.483, settle_ns=32.483, residue_up_lsb=0.04092, residue_down_lsb=0.018831, residue_lsb=0.04092, strobe_residue_lsb=0.046264, sequence_settle_ns=35.768, sequence_residue_lsb=0.21793, sum_excursion_mv=148.57
comparator_decision typical_cold_low_supply: first=-9.4742e-08..1.62, second=-4.3174e-05..1.62, delay_first=6.6794e-10..7.414e-10, delay_second=7.6318e-10..9.2349e-10, first_level_lsb=-0.54058..-0.54058, second_level_lsb=1.4237..1.4237, level_down=-64.533, overdrive_down_lsb=0.53272, level_up=63.392, overdrive_up_lsb=-0.39164, decision_errors=0, t_decision_ns=0.92349
switch_resistance typical_cold_low_supply: s1_ron_min_ohm=82.429, s1_ron_max_ohm=86.508, s2_ron_min_ohm=83.296, s2_ron_max_ohm=87.415, ron_max_ohm=87.415
row dac_inl, met on the schematic: 0.0955169 LSB (at most 1) at typical_cold_low_supply
row dac_inl_stretch, met on the schematic: 0.0955169 LSB (at most 0.5) at typical_cold_low_supply
row dac_settling, met on the schematic: 24.1824 ns (at most 45) at typical_cold_low_supply
row iv_amp_phase_margin, met on the schematic: 70.683 deg (at least 55) at typical_cold_low_supply
row bias_amp_phase_margin, met on the schematic: 65.6534 deg (at least 55) at typical_cold_low_supply
row autozero_phase_margin, met on the schematic: 78.4841 deg (at least 55) at typical_cold_low_supply
row bias_startup, met on the schematic: 6.57218 us (at most 10) at typical_cold_low_supply
row dac_psrr, met on the schematic: 33.5997 dB (at least 30) at typical_cold_low_supply
row dac_saturation_margin, met on the schematic: 62.5504 mV (at least 15) at typical_cold_low_supply
row dac_gain_error, met on the schematic: 0.0390203 LSB (at most 0.127) at typical_cold_low_supply
row dac_step_residue, met on the schematic: 0.0528733 LSB (at most 0.1) at typical_cold_low_supply
row dac_settling_slow_hot_high_supply, met on the schematic: 32.4826 ns (at most 45) at typical_cold_low_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 6.33799 dB (at least 10) at typical_cold_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_low_supply
row comparator_decision_time, met on the schematic: 0.923492 ns (at most 12) at typical_cold_low_supply
row sampling_switch_resistance, met on the schematic: 87.4152 Ohm (at most 13000) at typical_cold_low_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_cold_low_supply/spec
```

## typical_cold_high_supply

signoff sim exited with 1.

```
dac_linearity typical_cold_high_supply: sat_margin_p_source_mv=63.855, sat_margin_p_cascode_mv=173.73, sat_margin_p_divider_mv=110.62, sat_margin_p_half_source_mv=81.247, sat_margin_p_half_cascode_mv=408.37, sat_margin_n_source_mv=108.61, sat_margin_n_cascode_mv=137.84, sat_margin_n_divider_mv=303.65, sat_margin_n_half_source_mv=114.02, sat_margin_n_half_cascode_mv=489.44, sat_margin_min_mv=63.855, dnl_max_lsb=0.11799, inl_max_lsb=0.31415, lsb_mv=3.1209, monotonic=1, gain_p_error_lsb=-0.024109, gain_n_error_lsb=-0.10014, gain_error_max_lsb=0.10014
dac_step typical_cold_high_supply: strobe_error=7.038e-05..0.00014458, trial_error=5.8847e-05..0.00012787, last_outside=2.5863e-08..4.2508e-08, sum_peak=0.13921..0.14857, sequence_trial_up=0.00012787, sequence_trial_down=0.00068105, sequence_last_up=2.5863e-08, sequence_last_down=1.4579e-07, sequence_sum_peak=0.14857, settle_up_ns=15.838, settle_down_ns=32.483, settle_ns=32.483, residue_up_lsb=0.04092, residue_down_lsb=0.018831, residue_lsb=0.04092, strobe_residue_lsb=0.046264, sequence_settle_ns=35.768, sequence_residue_lsb=0.21793, sum_excursion_mv=148.57
iv_loop typical_cold_high_supply: ugf_hz=6.5634e+07..9.3098e+07, phase_c=-107.98..-98.939, return_word=-5.5037..-2.8689, pm_deg=72.022, ugf_mhz=65.634, gm_db=7.3752, return_min_db=-5.5037
bias_loop typical_cold_high_supply: feedback_error_mv=-0.029646, ugf_hz=2.0632e+06, phase_at_ugf=-113.36, pm_deg=66.644, ugf_mhz=2.0632, loop_gain_db=71.742
autozero_loop typical_cold_high_supply: ugf_track=1.7276e+07, phase_track=-91.987, ugf_reset=1.7085e+07, phase_reset=-97.763, pm_deg=82.237, ugf_mhz=17.085
bias_startup typical_cold_high_supply: startup_source_p_us=4.0635, source_p_ua=127.52, startup_reference_us=4.2435, startup_source_n_us=5.5878, source_n_ua=127.33, startup_us=5.5878, feedback_v=0.89997
dac_psrr typical_cold_high_supply: iv_supply_ua=435.6, psrr_db=37.638
dac_step typical_cold_high_supply vdd=1.98: strobe_error=7.038e-05..0.00014458, trial_error=5.8847e-05..0.00012787, last_outside=2.5863e-08..4.2508e-08, sum_peak=0.13921..0.14857, sequence_trial_up=0.00012787, sequence_trial_down=0.00068105, sequence_last_up=2.5863e-08, sequence_last_down=1.4579e-07, sequence_sum_peak=0.14857, settle_up_ns=15.838, settle_down_ns=32.483, settle_ns=32.483, residue_up_lsb=0.04092, residue_down_lsb=0.018831, residue_lsb=0.04092, strobe_residue_lsb=0.046264, sequence_settle_ns=35.768, sequence_residue_lsb=0.21793, sum_excursion_mv=148.57
comparator_decision typical_cold_high_supply: first=4.6959e-07..1.9801, second=-4.2466e-05..1.98, delay_first=4.4656e-10..4.5608e-10, delay_second=4.6985e-10..6.2108e-10, first_level_lsb=-0.54034..-0.54033, second_level_lsb=1.341..1.341, level_down=-64.519, overdrive_down_lsb=0.51944, level_up=63.306, overdrive_up_lsb=-0.30647, decision_errors=0, t_decision_ns=0.62108
switch_resistance typical_cold_high_supply: s1_ron_min_ohm=68.327, s1_ron_max_ohm=71.762, s2_ron_min_ohm=68.597, s2_ron_max_ohm=72.077, ron_max_ohm=72.077
row dac_inl, met on the schematic: 0.314151 LSB (at most 1) at typical_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.314151 LSB (at most 0.5) at typical_cold_high_supply
row dac_settling, met on the schematic: 32.4826 ns (at most 45) at typical_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 72.0221 deg (at least 55) at typical_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 66.6439 deg (at least 55) at typical_cold_high_supply
row autozero_phase_margin, met on the schematic: 82.2375 deg (at least 55) at typical_cold_high_supply
row bias_startup, met on the schematic: 5.58777 us (at most 10) at typical_cold_high_supply
row dac_psrr, met on the schematic: 37.6383 dB (at least 30) at typical_cold_high_supply
row dac_saturation_margin, met on the schematic: 63.8548 mV (at least 15) at typical_cold_high_supply
row dac_gain_error, met on the schematic: 0.100136 LSB (at most 0.127) at typical_cold_high_supply
row dac_step_residue, met on the schematic: 0.0409196 LSB (at most 0.1) at typical_cold_high_supply
row dac_settling_slow_hot_high_supply, met on the schematic: 32.4826 ns (at most 45) at typical_cold_high_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 7.37519 dB (at least 10) at typical_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_high_supply
row comparator_decision_time, met on the schematic: 0.62108 ns (at most 12) at typical_cold_high_supply
row sampling_switch_resistance, met on the schematic: 72.0767 Ohm (at most 13000) at typical_cold_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_cold_high_supply/spec
```

## typical_hot_low_supply

signoff sim exited with 1.

```
dac_linearity typical_hot_low_supply: sat_margin_p_source_mv=74.481, sat_margin_p_cascode_mv=108.95, sat_margin_p_divider_mv=76.118, sat_margin_p_half_source_mv=98.04, sat_margin_p_half_cascode_mv=339.84, sat_margin_n_source_mv=114.64, sat_margin_n_cascode_mv=116.08, sat_margin_n_divider_mv=151.27, sat_margin_n_half_source_mv=124.58, sat_margin_n_half_cascode_mv=378.39, sat_margin_min_mv=74.481, dnl_max_lsb=0.078174, inl_max_lsb=0.099507, lsb_mv=3.1237, monotonic=1, gain_p_error_lsb=-0.026685, gain_n_error_lsb=-0.042181, gain_error_max_lsb=0.042181
dac_step typical_hot_low_supply: strobe_error=3.2679e-05..0.00017581, trial_error=2.4859e-05..0.00016552, last_outside=3.545e-08..4.753e-08, sum_peak=0.1563..0.16185, sequence_trial_up=2.4859e-05, sequence_trial_down=0.00078302, sequence_last_up=3.545e-08, sequence_last_down=1.4933e-07, sequence_sum_peak=0.16185, settle_up_ns=25.425, settle_down_ns=37.505, settle_ns=37.505, residue_up_lsb=0.0079549, residue_down_lsb=0.052966, residue_lsb=0.052966, strobe_residue_lsb=0.05626, sequence_settle_ns=39.309, sequence_residue_lsb=0.25057, sum_excursion_mv=161.84
iv_loop typical_hot_low_supply: ugf_hz=5.6531e+07..8.5155e+07, phase_c=-112.07..-101.98, return_word=-7.2964..-3.8323, pm_deg=67.928, ugf_mhz=56.531, gm_db=5.5885, return_min_db=-7.2964
bias_loop typical_hot_low_supply: feedback_error_mv=-0.023696, ugf_hz=1.4313e+06, phase_at_ugf=-107.27, pm_deg=72.728, ugf_mhz=1.4312, loop_gain_db=64.249
autozero_loop typical_hot_low_supply: ugf_track=1.2886e+07, phase_track=-96.047, ugf_reset=1.2751e+07, phase_reset=-100.27, pm_deg=79.733, ugf_mhz=12.751
bias_startup typical_hot_low_supply: startup_source_p_us=4.8223, source_p_ua=127.52, startup_reference_us=4.4923, startup_source_n_us=5.7876, source_n_ua=127.42, startup_us=5.7876, feedback_v=0.89998
dac_psrr typical_hot_low_supply: iv_supply_ua=409.62, psrr_db=36.601
dac_step typical_hot_low_supply vdd=1.98: strobe_error=4.8999e-05..0.00014287, trial_error=5.8327e-05..0.00011841, last_outside=3.44e-08..5.0037e-08, sum_peak=0.15066..0.16084, sequence_trial_up=0.00011841, sequence_trial_down=0.00073345, sequence_last_up=3.44e-08, sequence_last_down=1.5576e-07, sequence_sum_peak=0.16084, settle_up_ns=24.375, settle_down_ns=40.012, settle_ns=40.012, residue_up_lsb=0.037891, residue_down_lsb=0.018665, residue_lsb=0.037891, strobe_residue_lsb=0.04572, sequence_settle_ns=45.737, sequence_residue_lsb=0.2347, sum_excursion_mv=160.84
comparator_decision typical_hot_low_supply: first=-5.8527e-08..1.62, second=-1.4671e-05..1.62, delay_first=6.3653e-10..6.6044e-10, delay_second=7.1621e-10..8.3946e-10, first_level_lsb=-0.53127..-0.53127, second_level_lsb=1.4275..1.4275, level_down=-64.538, overdrive_down_lsb=0.53758, level_up=63.405, overdrive_up_lsb=-0.40465, decision_errors=0, t_decision_ns=0.83946
switch_resistance typical_hot_low_supply: s1_ron_min_ohm=110.25, s1_ron_max_ohm=116.77, s2_ron_min_ohm=111.12, s2_ron_max_ohm=117.69, ron_max_ohm=117.69
row dac_inl, met on the schematic: 0.0995074 LSB (at most 1) at typical_hot_low_supply
row dac_inl_stretch, met on the schematic: 0.0995074 LSB (at most 0.5) at typical_hot_low_supply
row dac_settling, met on the schematic: 37.5046 ns (at most 45) at typical_hot_low_supply
row iv_amp_phase_margin, met on the schematic: 67.9276 deg (at least 55) at typical_hot_low_supply
row bias_amp_phase_margin, met on the schematic: 72.7282 deg (at least 55) at typical_hot_low_supply
row autozero_phase_margin, met on the schematic: 79.7332 deg (at least 55) at typical_hot_low_supply
row bias_startup, met on the schematic: 5.78759 us (at most 10) at typical_hot_low_supply
row dac_psrr, met on the schematic: 36.6013 dB (at least 30) at typical_hot_low_supply
row dac_saturation_margin, met on the schematic: 74.4811 mV (at least 15) at typical_hot_low_supply
row dac_gain_error, met on the schematic: 0.0421815 LSB (at most 0.127) at typical_hot_low_supply
row dac_step_residue, met on the schematic: 0.052966 LSB (at most 0.1) at typical_hot_low_supply
row dac_settling_slow_hot_high_supply, met on the schematic: 40.0119 ns (at most 45) at typical_hot_low_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 5.58848 dB (at least 10) at typical_hot_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_low_supply
row comparator_decision_time, met on the schematic: 0.839464 ns (at most 12) at typical_hot_low_supply
row sampling_switch_resistance, met on the schematic: 117.692 Ohm (at most 13000) at typical_hot_low_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_hot_low_supply/spec
```

## typical_hot_high_supply

signoff sim exited with 1.

```
dac_linearity typical_hot_high_supply: sat_margin_p_source_mv=75.099, sat_margin_p_cascode_mv=110.47, sat_margin_p_divider_mv=91.52, sat_margin_p_half_source_mv=99.278, sat_margin_p_half_cascode_mv=356.02, sat_margin_n_source_mv=115.81, sat_margin_n_cascode_mv=120.87, sat_margin_n_divider_mv=191.02, sat_margin_n_half_source_mv=125.83, sat_margin_n_half_cascode_mv=380.86, sat_margin_min_mv=75.099, dnl_max_lsb=0.11145, inl_max_lsb=0.29293, lsb_mv=3.1213, monotonic=1, gain_p_error_lsb=-0.017756, gain_n_error_lsb=-0.10151, gain_error_max_lsb=0.10151
dac_step typical_hot_high_supply: strobe_error=4.8999e-05..0.00014287, trial_error=5.8327e-05..0.00011841, last_outside=3.44e-08..5.0037e-08, sum_peak=0.15066..0.16084, sequence_trial_up=0.00011841, sequence_trial_down=0.00073345, sequence_last_up=3.44e-08, sequence_last_down=1.5576e-07, sequence_sum_peak=0.16084, settle_up_ns=24.375, settle_down_ns=40.012, settle_ns=40.012, residue_up_lsb=0.037891, residue_down_lsb=0.018665, residue_lsb=0.037891, strobe_residue_lsb=0.04572, sequence_settle_ns=45.737, sequence_residue_lsb=0.2347, sum_excursion_mv=160.84
iv_loop typical_hot_high_supply: ugf_hz=5.7722e+07..8.4581e+07, phase_c=-110.83..-100.53, return_word=-6.5701..-3.6707, pm_deg=69.167, ugf_mhz=57.722, gm_db=6.1735, return_min_db=-6.5701
bias_loop typical_hot_high_supply: feedback_error_mv=-0.014667, ugf_hz=1.4598e+06, phase_at_ugf=-107.18, pm_deg=72.815, ugf_mhz=1.4598, loop_gain_db=69.579
autozero_loop typical_hot_high_supply: ugf_track=1.372e+07, phase_track=-94.523, ugf_reset=1.3644e+07, phase_reset=-99.151, pm_deg=80.849, ugf_mhz=13.644
bias_startup typical_hot_high_supply: startup_source_p_us=4.2033, source_p_ua=127.53, startup_reference_us=4.1633, startup_source_n_us=5.3387, source_n_ua=127.36, startup_us=5.3387, feedback_v=0.89999
dac_psrr typical_hot_high_supply: iv_supply_ua=470.47, psrr_db=38.108
dac_step typical_hot_high_supply vdd=1.98: strobe_error=4.8999e-05..0.00014287, trial_error=5.8327e-05..0.00011841, last_outside=3.44e-08..5.0037e-08, sum_peak=0.15066..0.16084, sequence_trial_up=0.00011841, sequence_trial_down=0.00073345, sequence_last_up=3.44e-08, sequence_last_down=1.5576e-07, sequence_sum_peak=0.16084, settle_up_ns=24.375, settle_down_ns=40.012, settle_ns=40.012, residue_up_lsb=0.037891, residue_down_lsb=0.018665, residue_lsb=0.037891, strobe_residue_lsb=0.04572, sequence_settle_ns=45.737, sequence_residue_lsb=0.2347, sum_excursion_mv=160.84
comparator_decision typical_hot_high_supply: first=-6.3488e-08..1.98, second=-8.2388e-06..1.98, delay_first=4.5781e-10..4.7919e-10, delay_second=4.9605e-10..6.4793e-10, first_level_lsb=-0.53102..-0.53102, second_level_lsb=1.3612..1.3612, level_down=-64.528, overdrive_down_lsb=0.52785, level_up=63.328, overdrive_up_lsb=-0.32765, decision_errors=0, t_decision_ns=0.64793
switch_resistance typical_hot_high_supply: s1_ron_min_ohm=90.844, s1_ron_max_ohm=96.491, s2_ron_min_ohm=90.826, s2_ron_max_ohm=96.505, ron_max_ohm=96.505
row dac_inl, met on the schematic: 0.292929 LSB (at most 1) at typical_hot_high_supply
row dac_inl_stretch, met on the schematic: 0.292929 LSB (at most 0.5) at typical_hot_high_supply
row dac_settling, met on the schematic: 40.0119 ns (at most 45) at typical_hot_high_supply
row iv_amp_phase_margin, met on the schematic: 69.1671 deg (at least 55) at typical_hot_high_supply
row bias_amp_phase_margin, met on the schematic: 72.8152 deg (at least 55) at typical_hot_high_supply
row autozero_phase_margin, met on the schematic: 80.849 deg (at least 55) at typical_hot_high_supply
row bias_startup, met on the schematic: 5.3387 us (at most 10) at typical_hot_high_supply
row dac_psrr, met on the schematic: 38.1079 dB (at least 30) at typical_hot_high_supply
row dac_saturation_margin, met on the schematic: 75.0994 mV (at least 15) at typical_hot_high_supply
row dac_gain_error, met on the schematic: 0.101508 LSB (at most 0.127) at typical_hot_high_supply
row dac_step_residue, met on the schematic: 0.0378911 LSB (at most 0.1) at typical_hot_high_supply
row dac_settling_slow_hot_high_supply, met on the schematic: 40.0119 ns (at most 45) at typical_hot_high_supply vdd=1.98
row iv_gain_margin, missed on the schematic: 6.17355 dB (at least 10) at typical_hot_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_high_supply
row comparator_decision_time, met on the schematic: 0.64793 ns (at most 12) at typical_hot_high_supply
row sampling_switch_resistance, met on the schematic: 96.5054 Ohm (at most 13000) at typical_hot_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_hot_high_supply/spec
```

## fast_high_resistors

signoff sim exited with 1.

```
dac_linearity fast_high_resistors: sat_margin_p_source_mv=67.253, sat_margin_p_cascode_mv=236.35, sat_margin_p_divider_mv=134.94, sat_margin_p_half_source_mv=88.215, sat_margin_p_half_cascode_mv=513.14, sat_margin_n_source_mv=93.977, sat_margin_n_cascode_mv=142.96, sat_margin_n_divider_mv=337.58, sat_margin_n_half_source_mv=106.11, sat_margin_n_half_cascode_mv=513.51, sat_margin_min_mv=67.253, dnl_max_lsb=0.14061, inl_max_lsb=0.37994, lsb_mv=3.1207, monotonic=1, gain_p_error_lsb=-0.019558, gain_n_error_lsb=-0.099293, gain_error_max_lsb=0.099293
dac_step fast_high_resistors: strobe_error=0.00021688..0.00023848, trial_error=0.00019849..0.00020114, last_outside=3.2724e-08..4.6409e-08, sum_peak=0.13834..0.15189, sequence_trial_up=0.00020114, sequence_trial_down=0.0007803, sequence_last_up=3.2724e-08, sequence_last_down=1.5072e-07, sequence_sum_peak=0.15189, settle_up_ns=22.699, settle_down_ns=36.384, settle_ns=36.384, residue_up_lsb=0.064364, residue_down_lsb=0.063518, residue_lsb=0.064364, strobe_residue_lsb=0.076313, sequence_settle_ns=40.699, sequence_residue_lsb=0.2497, sum_excursion_mv=151.89
iv_loop fast_high_resistors: ugf_hz=5.3547e+07..7.3878e+07, phase_c=-106.73..-98.065, return_word=-4.6492..-2.5403, pm_deg=73.273, ugf_mhz=53.547, gm_db=8.5771, return_min_db=-4.6492
bias_loop fast_high_resistors: feedback_error_mv=0.0087019, ugf_hz=2.1553e+06, phase_at_ugf=-116.36, pm_deg=63.643, ugf_mhz=2.1553, loop_gain_db=72.168
autozero_loop fast_high_resistors: ugf_track=1.5677e+07, phase_track=-92.253, ugf_reset=1.5546e+07, phase_reset=-98.228, pm_deg=81.772, ugf_mhz=15.546
bias_startup fast_high_resistors: startup_source_p_us=3.8175, source_p_ua=127.53, startup_reference_us=4.0175, startup_source_n_us=5.8064, source_n_ua=127.38, startup_us=5.8064, feedback_v=0.90001
dac_psrr fast_high_resistors: iv_supply_ua=466.25, psrr_db=37.75
dac_step fast_high_resistors vdd=1.98: strobe_error=0.00021688..0.00023848, trial_error=0.00019849..0.00020114, last_outside=3.2724e-08..4.6409e-08, sum_peak=0.13834..0.15189, sequence_trial_up=0.00020114, sequence_trial_down=0.0007803, sequence_last_up=3.2724e-08, sequence_last_down=1.5072e-07, sequence_sum_peak=0.15189, settle_up_ns=22.699, settle_down_ns=36.384, settle_ns=36.384, residue_up_lsb=0.064364, residue_down_lsb=0.063518, residue_lsb=0.064364, strobe_residue_lsb=0.076313, sequence_settle_ns=40.699, sequence_residue_lsb=0.2497, sum_excursion_mv=151.89
comparator_decision fast_high_resistors: first=-4.7711e-08..1.98, second=-2.099e-05..1.98, delay_first=3.7782e-10..3.8503e-10, delay_second=4.0565e-10..4.8295e-10, first_level_lsb=-0.54458..-0.54458, second_level_lsb=1.3664..1.3664, level_down=-64.527, overdrive_down_lsb=0.52737, level_up=63.327, overdrive_up_lsb=-0.3271, decision_errors=0, t_decision_ns=0.48295
switch_resistance fast_high_resistors: s1_ron_min_ohm=50.789, s1_ron_max_ohm=52.154, s2_ron_min_ohm=50.615, s2_ron_max_ohm=51.954, ron_max_ohm=52.154
row dac_inl, met on the schematic: 0.379943 LSB (at most 1) at fast_high_resistors
row dac_inl_stretch, met on the schematic: 0.379943 LSB (at most 0.5) at fast_high_resistors
row dac_settling, met on the schematic: 36.384 ns (at most 45) at fast_high_resistors
row iv_amp_phase_margin, met on the schematic: 73.273 deg (at least 55) at fast_high_resistors
row bias_amp_phase_margin, met on the schematic: 63.6428 deg (at least 55) at fast_high_resistors
row autozero_phase_margin, met on the schematic: 81.7716 deg (at least 55) at fast_high_resistors
row bias_startup, met on the schematic: 5.80644 us (at most 10) at fast_high_resistors
row dac_psrr, met on the schematic: 37.7499 dB (at least 30) at fast_high_resistors
row dac_saturation_margin, met on the schematic: 67.2527 mV (at least 15) at fast_high_resistors
row dac_gain_error, met on the schematic: 0.0992929 LSB (at most 0.127) at fast_high_resistors
row dac_step_residue, met on the schematic: 0.0643636 LSB (at most 0.1) at fast_high_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 36.384 ns (at most 45) at fast_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 8.57708 dB (at least 10) at fast_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fast_high_resistors
row comparator_decision_time, met on the schematic: 0.482953 ns (at most 12) at fast_high_resistors
row sampling_switch_resistance, met on the schematic: 52.1543 Ohm (at most 13000) at fast_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fast_high_resistors/spec
```

## slow_low_resistors

signoff sim exited with 1.

```
dac_linearity slow_low_resistors: sat_margin_p_source_mv=68.963, sat_margin_p_cascode_mv=40.223, sat_margin_p_divider_mv=51.206, sat_margin_p_half_source_mv=91.608, sat_margin_p_half_cascode_mv=230.12, sat_margin_n_source_mv=137.62, sat_margin_n_cascode_mv=101.96, sat_margin_n_divider_mv=53.522, sat_margin_n_half_source_mv=140.44, sat_margin_n_half_cascode_mv=324.77, sat_margin_min_mv=40.223, dnl_max_lsb=0.15255, inl_max_lsb=0.12601, lsb_mv=3.1234, monotonic=1, gain_p_error_lsb=-0.030553, gain_n_error_lsb=-0.080717, gain_error_max_lsb=0.080717
dac_step slow_low_resistors: strobe_error=1.1611e-05..2.5268e-05, trial_error=5.6901e-06..2.661e-05, last_outside=3.2218e-08..4.1735e-08, sum_peak=0.17453..0.17482, sequence_trial_up=2.661e-05, sequence_trial_down=0.000756, sequence_last_up=3.2218e-08, sequence_last_down=1.4514e-07, sequence_sum_peak=0.17839, settle_up_ns=22.193, settle_down_ns=31.709, settle_ns=31.709, residue_up_lsb=0.0085152, residue_down_lsb=0.0018208, residue_lsb=0.0085152, strobe_residue_lsb=0.0080858, sequence_settle_ns=35.119, sequence_residue_lsb=0.24192, sum_excursion_mv=178.39
iv_loop slow_low_resistors: ugf_hz=6.993e+07..1.2026e+08, phase_c=-114.57..-105.84, return_word=-11.003..-4.7174, pm_deg=65.433, ugf_mhz=69.93, gm_db=3.3356, return_min_db=-11.003
bias_loop slow_low_resistors: feedback_error_mv=-0.12073, ugf_hz=1.3456e+06, phase_at_ugf=-104.17, pm_deg=75.831, ugf_mhz=1.3456, loop_gain_db=59.646
autozero_loop slow_low_resistors: ugf_track=1.3247e+07, phase_track=-101.49, ugf_reset=1.3112e+07, phase_reset=-105.2, pm_deg=74.799, ugf_mhz=13.112
bias_startup slow_low_resistors: startup_source_p_us=5.0931, source_p_ua=127.51, startup_reference_us=4.8731, startup_source_n_us=5.4698, source_n_ua=127.34, startup_us=5.4698, feedback_v=0.89988
dac_psrr slow_low_resistors: iv_supply_ua=382.99, psrr_db=34.294
dac_step slow_low_resistors vdd=1.98: strobe_error=8.1752e-05..0.00021033, trial_error=7.7988e-05..0.00020581, last_outside=3.0223e-08..4.5064e-08, sum_peak=0.17228..0.17242, sequence_trial_up=7.7988e-05, sequence_trial_down=0.00070965, sequence_last_up=3.0223e-08, sequence_last_down=1.529e-07, sequence_sum_peak=0.17923, settle_up_ns=20.198, settle_down_ns=35.039, settle_ns=35.039, residue_up_lsb=0.024956, residue_down_lsb=0.06586, residue_lsb=0.06586, strobe_residue_lsb=0.067306, sequence_settle_ns=42.878, sequence_residue_lsb=0.22709, sum_excursion_mv=179.23
comparator_decision slow_low_resistors: first=5.8704e-08..1.62, second=-1.9757e-05..1.62, delay_first=7.9357e-10..8.1938e-10, delay_second=8.9274e-10..1.0406e-09, first_level_lsb=-0.52768..-0.52768, second_level_lsb=1.4033..1.4033, level_down=-64.528, overdrive_down_lsb=0.52837, level_up=63.345, overdrive_up_lsb=-0.34538, decision_errors=0, t_decision_ns=1.0406
switch_resistance slow_low_resistors: s1_ron_min_ohm=128.81, s1_ron_max_ohm=135.5, s2_ron_min_ohm=130.09, s2_ron_max_ohm=137.03, ron_max_ohm=137.03
row dac_inl, met on the schematic: 0.126005 LSB (at most 1) at slow_low_resistors
row dac_inl_stretch, met on the schematic: 0.126005 LSB (at most 0.5) at slow_low_resistors
row dac_settling, met on the schematic: 31.7095 ns (at most 45) at slow_low_resistors
row iv_amp_phase_margin, met on the schematic: 65.4334 deg (at least 55) at slow_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.831 deg (at least 55) at slow_low_resistors
row autozero_phase_margin, met on the schematic: 74.7994 deg (at least 55) at slow_low_resistors
row bias_startup, met on the schematic: 5.46976 us (at most 10) at slow_low_resistors
row dac_psrr, met on the schematic: 34.2942 dB (at least 30) at slow_low_resistors
row dac_saturation_margin, met on the schematic: 40.223 mV (at least 15) at slow_low_resistors
row dac_gain_error, met on the schematic: 0.0807168 LSB (at most 0.127) at slow_low_resistors
row dac_step_residue, met on the schematic: 0.00851524 LSB (at most 0.1) at slow_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.0393 ns (at most 45) at slow_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 3.33562 dB (at least 10) at slow_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at slow_low_resistors
row comparator_decision_time, met on the schematic: 1.04062 ns (at most 12) at slow_low_resistors
row sampling_switch_resistance, met on the schematic: 137.027 Ohm (at most 13000) at slow_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/slow_low_resistors/spec
```

## sf_cold_low_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity sf_cold_low_supply_low_resistors: sat_margin_p_source_mv=54.73, sat_margin_p_cascode_mv=91.307, sat_margin_p_divider_mv=79.978, sat_margin_p_half_source_mv=69.194, sat_margin_p_half_cascode_mv=271.27, sat_margin_n_source_mv=113.96, sat_margin_n_cascode_mv=131.29, sat_margin_n_divider_mv=246.03, sat_margin_n_half_source_mv=127.1, sat_margin_n_half_cascode_mv=442.67, sat_margin_min_mv=54.73, dnl_max_lsb=0.074765, inl_max_lsb=0.094105, lsb_mv=3.1174, monotonic=1, gain_p_error_lsb=-0.2881, gain_n_error_lsb=-0.3521, gain_error_max_lsb=0.3521
dac_step sf_cold_low_supply_low_resistors: strobe_error=4.4135e-05..5.5521e-05, trial_error=4.8954e-05..4.9594e-05, last_outside=2.52e-08..3.4729e-08, sum_peak=0.17897..0.19117, sequence_trial_up=4.8954e-05, sequence_trial_down=0.00065012, sequence_last_up=2.52e-08, sequence_last_down=1.3704e-07, sequence_sum_peak=0.19117, settle_up_ns=15.175, settle_down_ns=24.704, settle_ns=24.704, residue_up_lsb=0.015665, residue_down_lsb=0.01587, residue_lsb=0.01587, strobe_residue_lsb=0.017767, sequence_settle_ns=27.013, sequence_residue_lsb=0.20804, sum_excursion_mv=191.17
iv_loop sf_cold_low_supply_low_resistors: ugf_hz=8.0376e+07..1.1162e+08, phase_c=-121.98..-117.89, return_word=-3.6152..-1.9909, pm_deg=58.019, ugf_mhz=80.376, gm_db=11.343, return_min_db=-3.6152
bias_loop sf_cold_low_supply_low_resistors: feedback_error_mv=-1.2488, ugf_hz=1.7044e+06, phase_at_ugf=-109.63, pm_deg=70.373, ugf_mhz=1.7044, loop_gain_db=28.451
autozero_loop sf_cold_low_supply_low_resistors: ugf_track=1.9393e+07, phase_track=-85.094, ugf_reset=1.8699e+07, phase_reset=-89.713, pm_deg=90.287, ugf_mhz=18.7
bias_startup sf_cold_low_supply_low_resistors: startup_source_p_us=5.2639, source_p_ua=127.33, startup_reference_us=5.1597, startup_source_n_us=6.1897, source_n_ua=127.28, startup_us=6.1897, feedback_v=0.89875
dac_psrr sf_cold_low_supply_low_resistors: iv_supply_ua=341.01, psrr_db=33.344
dac_step sf_cold_low_supply_low_resistors vdd=1.98: strobe_error=9.5852e-05..0.00015184, trial_error=8.9079e-05..0.00014716, last_outside=2.4744e-08..3.7242e-08, sum_peak=0.18093..0.18115, sequence_trial_up=0.00014716, sequence_trial_down=0.00055538, sequence_last_up=2.4744e-08, sequence_last_down=1.4136e-07, sequence_sum_peak=0.18813, settle_up_ns=14.719, settle_down_ns=27.217, settle_ns=27.217, residue_up_lsb=0.04709, residue_down_lsb=0.028505, residue_lsb=0.04709, strobe_residue_lsb=0.048588, sequence_settle_ns=31.338, sequence_residue_lsb=0.17772, sum_excursion_mv=188.13
comparator_decision sf_cold_low_supply_low_resistors: first=-2.9265e-08..1.6201, second=-1.918e-05..1.62, delay_first=7.3516e-10..8.471e-10, delay_second=9.8796e-10..1.0889e-09, first_level_lsb=-0.53302..-0.53302, second_level_lsb=1.4378..1.4378, level_down=-64.435, overdrive_down_lsb=0.43499, level_up=63.341, overdrive_up_lsb=-0.34064, decision_errors=0, t_decision_ns=1.0889
switch_resistance sf_cold_low_supply_low_resistors: s1_ron_min_ohm=81.26, s1_ron_max_ohm=84.662, s2_ron_min_ohm=82.026, s2_ron_max_ohm=85.45, ron_max_ohm=85.45
row dac_inl, met on the schematic: 0.0941049 LSB (at most 1) at sf_cold_low_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.0941049 LSB (at most 0.5) at sf_cold_low_supply_low_resistors
row dac_settling, met on the schematic: 24.7036 ns (at most 45) at sf_cold_low_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 58.0189 deg (at least 55) at sf_cold_low_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 70.3728 deg (at least 55) at sf_cold_low_supply_low_resistors
row autozero_phase_margin, met on the schematic: 90.2872 deg (at least 55) at sf_cold_low_supply_low_resistors
row bias_startup, met on the schematic: 6.1897 us (at most 10) at sf_cold_low_supply_low_resistors
row dac_psrr, met on the schematic: 33.3436 dB (at least 30) at sf_cold_low_supply_low_resistors
row dac_saturation_margin, met on the schematic: 54.7297 mV (at least 15) at sf_cold_low_supply_low_resistors
row dac_gain_error, missed on the schematic: 0.352097 LSB (at most 0.127) at sf_cold_low_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0158702 LSB (at most 0.1) at sf_cold_low_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 27.2166 ns (at most 45) at sf_cold_low_supply_low_resistors vdd=1.98
row iv_gain_margin, met on the schematic: 11.3433 dB (at least 10) at sf_cold_low_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_cold_low_supply_low_resistors
row comparator_decision_time, met on the schematic: 1.08892 ns (at most 12) at sf_cold_low_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 85.4497 Ohm (at most 13000) at sf_cold_low_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_cold_low_supply_low_resistors/spec
```

## sf_cold_low_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity sf_cold_low_supply_high_resistors: sat_margin_p_source_mv=52.767, sat_margin_p_cascode_mv=116.81, sat_margin_p_divider_mv=91.775, sat_margin_p_half_source_mv=67.568, sat_margin_p_half_cascode_mv=292.61, sat_margin_n_source_mv=98.992, sat_margin_n_cascode_mv=135.96, sat_margin_n_divider_mv=305.61, sat_margin_n_half_source_mv=111.96, sat_margin_n_half_cascode_mv=495.08, sat_margin_min_mv=52.767, dnl_max_lsb=0.068943, inl_max_lsb=0.089467, lsb_mv=3.1224, monotonic=1, gain_p_error_lsb=-0.10764, gain_n_error_lsb=-0.12999, gain_error_max_lsb=0.12999
dac_step sf_cold_low_supply_high_resistors: strobe_error=1.866e-05..5.3879e-05, trial_error=3.1124e-05..5.0088e-05, last_outside=3.2276e-08..3.8297e-08, sum_peak=0.15345..0.16341, sequence_trial_up=5.0088e-05, sequence_trial_down=0.00073607, sequence_last_up=3.2276e-08, sequence_last_down=1.3449e-07, sequence_sum_peak=0.16341, settle_up_ns=22.25, settle_down_ns=28.272, settle_ns=28.272, residue_up_lsb=0.016028, residue_down_lsb=0.0099596, residue_lsb=0.016028, strobe_residue_lsb=0.017241, sequence_settle_ns=24.469, sequence_residue_lsb=0.23554, sum_excursion_mv=163.41
iv_loop sf_cold_low_supply_high_resistors: ugf_hz=5.4968e+07..7.3474e+07, phase_c=-113.47..-108.94, return_word=-2.1938..-1.3086, pm_deg=66.527, ugf_mhz=54.968, gm_db=15.42, return_min_db=-2.1938
bias_loop sf_cold_low_supply_high_resistors: feedback_error_mv=0.093049, ugf_hz=1.8606e+06, phase_at_ugf=-117.28, pm_deg=62.722, ugf_mhz=1.8606, loop_gain_db=59.128
autozero_loop sf_cold_low_supply_high_resistors: ugf_track=1.5829e+07, phase_track=-80.983, ugf_reset=1.5205e+07, phase_reset=-85.942, pm_deg=94.058, ugf_mhz=15.205
bias_startup sf_cold_low_supply_high_resistors: startup_source_p_us=5.2742, source_p_ua=127.52, startup_reference_us=5.1042, startup_source_n_us=6.451, source_n_ua=127.5, startup_us=6.451, feedback_v=0.90009
dac_psrr sf_cold_low_supply_high_resistors: iv_supply_ua=341.1, psrr_db=30.709
dac_step sf_cold_low_supply_high_resistors vdd=1.98: strobe_error=6.6397e-05..0.00022184, trial_error=7.102e-05..0.00019644, last_outside=3.3361e-08..4.5964e-08, sum_peak=0.14815..0.1546, sequence_trial_up=0.00019644, sequence_trial_down=0.00065929, sequence_last_up=3.3361e-08, sequence_last_down=1.4859e-07, sequence_sum_peak=0.1546, settle_up_ns=23.336, settle_down_ns=35.939, settle_ns=35.939, residue_up_lsb=0.06286, residue_down_lsb=0.022727, residue_lsb=0.06286, strobe_residue_lsb=0.07099, sequence_settle_ns=38.567, sequence_residue_lsb=0.21097, sum_excursion_mv=154.6
comparator_decision sf_cold_low_supply_high_resistors: first=-2.9266e-08..1.6201, second=-2.7277e-05..1.6201, delay_first=7.3517e-10..8.416e-10, delay_second=9.4922e-10..1.0877e-09, first_level_lsb=-0.53581..-0.53581, second_level_lsb=1.4424..1.4424, level_down=-64.539, overdrive_down_lsb=0.53863, level_up=63.454, overdrive_up_lsb=-0.45404, decision_errors=0, t_decision_ns=1.0877
switch_resistance sf_cold_low_supply_high_resistors: s1_ron_min_ohm=78.802, s1_ron_max_ohm=82.059, s2_ron_min_ohm=79.217, s2_ron_max_ohm=82.496, ron_max_ohm=82.496
row dac_inl, met on the schematic: 0.0894668 LSB (at most 1) at sf_cold_low_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.0894668 LSB (at most 0.5) at sf_cold_low_supply_high_resistors
row dac_settling, met on the schematic: 28.2721 ns (at most 45) at sf_cold_low_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 66.5267 deg (at least 55) at sf_cold_low_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 62.7222 deg (at least 55) at sf_cold_low_supply_high_resistors
row autozero_phase_margin, met on the schematic: 94.058 deg (at least 55) at sf_cold_low_supply_high_resistors
row bias_startup, met on the schematic: 6.45099 us (at most 10) at sf_cold_low_supply_high_resistors
row dac_psrr, met on the schematic: 30.7086 dB (at least 30) at sf_cold_low_supply_high_resistors
row dac_saturation_margin, met on the schematic: 52.7671 mV (at least 15) at sf_cold_low_supply_high_resistors
row dac_gain_error, missed on the schematic: 0.129991 LSB (at most 0.127) at sf_cold_low_supply_high_resistors
row dac_step_residue, met on the schematic: 0.0160281 LSB (at most 0.1) at sf_cold_low_supply_high_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.9388 ns (at most 45) at sf_cold_low_supply_high_resistors vdd=1.98
row iv_gain_margin, met on the schematic: 15.4204 dB (at least 10) at sf_cold_low_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_cold_low_supply_high_resistors
row comparator_decision_time, met on the schematic: 1.08768 ns (at most 12) at sf_cold_low_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 82.496 Ohm (at most 13000) at sf_cold_low_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_cold_low_supply_high_resistors/spec
```

## sf_hot_low_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity sf_hot_low_supply_low_resistors: sat_margin_p_source_mv=64.068, sat_margin_p_cascode_mv=28.633, sat_margin_p_divider_mv=58.985, sat_margin_p_half_source_mv=87.248, sat_margin_p_half_cascode_mv=220.36, sat_margin_n_source_mv=122.11, sat_margin_n_cascode_mv=111.46, sat_margin_n_divider_mv=136.69, sat_margin_n_half_source_mv=139.16, sat_margin_n_half_cascode_mv=327.65, sat_margin_min_mv=28.633, dnl_max_lsb=0.069594, inl_max_lsb=0.11377, lsb_mv=3.1231, monotonic=1, gain_p_error_lsb=-0.074486, gain_n_error_lsb=-0.10207, gain_error_max_lsb=0.10207
dac_step sf_hot_low_supply_low_resistors: strobe_error=3.2024e-06..3.7675e-05, trial_error=9.0534e-06..3.6093e-05, last_outside=3.0321e-08..4.1891e-08, sum_peak=0.1802..0.18487, sequence_trial_up=3.6093e-05, sequence_trial_down=0.00071245, sequence_last_up=3.0321e-08, sequence_last_down=1.4526e-07, sequence_sum_peak=0.18487, settle_up_ns=20.296, settle_down_ns=31.866, settle_ns=31.866, residue_up_lsb=0.01155, residue_down_lsb=0.0028971, residue_lsb=0.01155, strobe_residue_lsb=0.012056, sequence_settle_ns=35.233, sequence_residue_lsb=0.22798, sum_excursion_mv=184.87
iv_loop sf_hot_low_supply_low_resistors: ugf_hz=6.8798e+07..1.0913e+08, phase_c=-118.15..-110.68, return_word=-7.4969..-3.7126, pm_deg=61.852, ugf_mhz=68.798, gm_db=5.5823, return_min_db=-7.4969
bias_loop sf_hot_low_supply_low_resistors: feedback_error_mv=-0.18479, ugf_hz=1.3434e+06, phase_at_ugf=-104.71, pm_deg=75.29, ugf_mhz=1.3434, loop_gain_db=51.118
autozero_loop sf_hot_low_supply_low_resistors: ugf_track=1.5033e+07, phase_track=-92.947, ugf_reset=1.484e+07, phase_reset=-97.255, pm_deg=82.745, ugf_mhz=14.839
bias_startup sf_hot_low_supply_low_resistors: startup_source_p_us=5.0038, source_p_ua=127.49, startup_reference_us=4.7738, startup_source_n_us=5.2886, source_n_ua=127.42, startup_us=5.2886, feedback_v=0.89982
dac_psrr sf_hot_low_supply_low_resistors: iv_supply_ua=382.69, psrr_db=36.364
dac_step sf_hot_low_supply_low_resistors vdd=1.98: strobe_error=0.00013187..0.00020565, trial_error=0.00011859..0.00019904, last_outside=2.9417e-08..4.506e-08, sum_peak=0.18234..0.18539, sequence_trial_up=0.00011859, sequence_trial_down=0.00067434, sequence_last_up=2.9417e-08, sequence_last_down=1.526e-07, sequence_sum_peak=0.19271, settle_up_ns=19.392, settle_down_ns=35.035, settle_ns=35.035, residue_up_lsb=0.03795, residue_down_lsb=0.063691, residue_lsb=0.063691, strobe_residue_lsb=0.065809, sequence_settle_ns=42.575, sequence_residue_lsb=0.21579, sum_excursion_mv=192.71
comparator_decision sf_hot_low_supply_low_resistors: first=-7.3692e-08..1.62, second=-1.7743e-05..1.62, delay_first=6.413e-10..7.1237e-10, delay_second=7.4975e-10..8.5232e-10, first_level_lsb=-0.52612..-0.52612, second_level_lsb=1.4405..1.4405, level_down=-64.516, overdrive_down_lsb=0.51562, level_up=63.413, overdrive_up_lsb=-0.41257, decision_errors=0, t_decision_ns=0.85232
switch_resistance sf_hot_low_supply_low_resistors: s1_ron_min_ohm=108.81, s1_ron_max_ohm=114.18, s2_ron_min_ohm=110.43, s2_ron_max_ohm=115.9, ron_max_ohm=115.9
row dac_inl, met on the schematic: 0.113772 LSB (at most 1) at sf_hot_low_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.113772 LSB (at most 0.5) at sf_hot_low_supply_low_resistors
row dac_settling, met on the schematic: 31.8661 ns (at most 45) at sf_hot_low_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 61.8523 deg (at least 55) at sf_hot_low_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.2897 deg (at least 55) at sf_hot_low_supply_low_resistors
row autozero_phase_margin, met on the schematic: 82.7445 deg (at least 55) at sf_hot_low_supply_low_resistors
row bias_startup, met on the schematic: 5.28865 us (at most 10) at sf_hot_low_supply_low_resistors
row dac_psrr, met on the schematic: 36.3641 dB (at least 30) at sf_hot_low_supply_low_resistors
row dac_saturation_margin, met on the schematic: 28.6326 mV (at least 15) at sf_hot_low_supply_low_resistors
row dac_gain_error, met on the schematic: 0.102071 LSB (at most 0.127) at sf_hot_low_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0115497 LSB (at most 0.1) at sf_hot_low_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.0351 ns (at most 45) at sf_hot_low_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 5.58227 dB (at least 10) at sf_hot_low_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_hot_low_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.852323 ns (at most 12) at sf_hot_low_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 115.899 Ohm (at most 13000) at sf_hot_low_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_hot_low_supply_low_resistors/spec
```

## sf_hot_low_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity sf_hot_low_supply_high_resistors: sat_margin_p_source_mv=62.169, sat_margin_p_cascode_mv=58.395, sat_margin_p_divider_mv=73.596, sat_margin_p_half_source_mv=84.18, sat_margin_p_half_cascode_mv=246.26, sat_margin_n_source_mv=103.5, sat_margin_n_cascode_mv=119.15, sat_margin_n_divider_mv=210.95, sat_margin_n_half_source_mv=120.33, sat_margin_n_half_cascode_mv=395.75, sat_margin_min_mv=58.395, dnl_max_lsb=0.060901, inl_max_lsb=0.12241, lsb_mv=3.1243, monotonic=1, gain_p_error_lsb=-0.037622, gain_n_error_lsb=-0.03362, gain_error_max_lsb=0.037622
dac_step sf_hot_low_supply_high_resistors: strobe_error=7.5508e-05..0.0001346, trial_error=6.2702e-05..0.0001219, last_outside=3.68e-08..5.355e-08, sum_peak=0.14902..0.16167, sequence_trial_up=6.2702e-05, sequence_trial_down=0.0007296, sequence_last_up=3.68e-08, sequence_last_down=1.5577e-07, sequence_sum_peak=0.16167, settle_up_ns=26.775, settle_down_ns=43.525, settle_ns=43.525, residue_up_lsb=0.020065, residue_down_lsb=0.039008, residue_lsb=0.039008, strobe_residue_lsb=0.043071, sequence_settle_ns=45.745, sequence_residue_lsb=0.23347, sum_excursion_mv=161.67
iv_loop sf_hot_low_supply_high_resistors: ugf_hz=4.7226e+07..6.7014e+07, phase_c=-111.61..-103.46, return_word=-4.5378..-2.6249, pm_deg=68.392, ugf_mhz=47.226, gm_db=8.9099, return_min_db=-4.5378
bias_loop sf_hot_low_supply_high_resistors: feedback_error_mv=0.077671, ugf_hz=1.4503e+06, phase_at_ugf=-109.81, pm_deg=70.186, ugf_mhz=1.4503, loop_gain_db=82.356
autozero_loop sf_hot_low_supply_high_resistors: ugf_track=1.2183e+07, phase_track=-89.909, ugf_reset=1.201e+07, phase_reset=-94.444, pm_deg=85.556, ugf_mhz=12.009
bias_startup sf_hot_low_supply_high_resistors: startup_source_p_us=5.2928, source_p_ua=127.53, startup_reference_us=4.6928, startup_source_n_us=5.6786, source_n_ua=127.49, startup_us=5.6786, feedback_v=0.90008
dac_psrr sf_hot_low_supply_high_resistors: iv_supply_ua=382.76, psrr_db=35.083
dac_step sf_hot_low_supply_high_resistors vdd=1.98: strobe_error=3.7401e-05..0.00022694, trial_error=5.9723e-05..0.0001896, last_outside=3.1666e-08..5.5262e-08, sum_peak=0.14758..0.15757, sequence_trial_up=0.0001896, sequence_trial_down=0.00069416, sequence_last_up=3.1666e-08, sequence_last_down=1.6086e-07, sequence_sum_peak=0.15757, settle_up_ns=21.641, settle_down_ns=45.237, settle_ns=45.237, residue_up_lsb=0.060671, residue_down_lsb=0.019111, residue_lsb=0.060671, strobe_residue_lsb=0.072621, sequence_settle_ns=50.838, sequence_residue_lsb=0.22213, sum_excursion_mv=157.57
comparator_decision sf_hot_low_supply_high_resistors: first=-7.3699e-08..1.62, second=-1.6431e-05..1.62, delay_first=6.413e-10..7.0318e-10, delay_second=7.5073e-10..8.5192e-10, first_level_lsb=-0.5275..-0.5275, second_level_lsb=1.443..1.443, level_down=-64.539, overdrive_down_lsb=0.53882, level_up=63.447, overdrive_up_lsb=-0.44686, decision_errors=0, t_decision_ns=0.85192
switch_resistance sf_hot_low_supply_high_resistors: s1_ron_min_ohm=104.94, s1_ron_max_ohm=110.64, s2_ron_min_ohm=106.14, s2_ron_max_ohm=111.89, ron_max_ohm=111.89
row dac_inl, met on the schematic: 0.122413 LSB (at most 1) at sf_hot_low_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.122413 LSB (at most 0.5) at sf_hot_low_supply_high_resistors
row dac_settling, met on the schematic: 43.5247 ns (at most 45) at sf_hot_low_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 68.3925 deg (at least 55) at sf_hot_low_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 70.1859 deg (at least 55) at sf_hot_low_supply_high_resistors
row autozero_phase_margin, met on the schematic: 85.5556 deg (at least 55) at sf_hot_low_supply_high_resistors
row bias_startup, met on the schematic: 5.67856 us (at most 10) at sf_hot_low_supply_high_resistors
row dac_psrr, met on the schematic: 35.0827 dB (at least 30) at sf_hot_low_supply_high_resistors
row dac_saturation_margin, met on the schematic: 58.3947 mV (at least 15) at sf_hot_low_supply_high_resistors
row dac_gain_error, met on the schematic: 0.0376217 LSB (at most 0.127) at sf_hot_low_supply_high_resistors
row dac_step_residue, met on the schematic: 0.0390084 LSB (at most 0.1) at sf_hot_low_supply_high_resistors
row dac_settling_slow_hot_high_supply, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_low_supply_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 8.9099 dB (at least 10) at sf_hot_low_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_hot_low_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.851923 ns (at most 12) at sf_hot_low_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 111.891 Ohm (at most 13000) at sf_hot_low_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_hot_low_supply_high_resistors/spec
```

## sf_cold_high_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity sf_cold_high_supply_low_resistors: sat_margin_p_source_mv=56.113, sat_margin_p_cascode_mv=92.742, sat_margin_p_divider_mv=92.581, sat_margin_p_half_source_mv=70.455, sat_margin_p_half_cascode_mv=283.38, sat_margin_n_source_mv=114.83, sat_margin_n_cascode_mv=134.24, sat_margin_n_divider_mv=280.2, sat_margin_n_half_source_mv=127.86, sat_margin_n_half_cascode_mv=445.79, sat_margin_min_mv=56.113, dnl_max_lsb=0.12904, inl_max_lsb=0.34845, lsb_mv=3.1197, monotonic=1, gain_p_error_lsb=-0.07731, gain_n_error_lsb=-0.16782, gain_error_max_lsb=0.16782
dac_step sf_cold_high_supply_low_resistors: strobe_error=9.5852e-05..0.00015184, trial_error=8.9079e-05..0.00014716, last_outside=2.4744e-08..3.7242e-08, sum_peak=0.18093..0.18115, sequence_trial_up=0.00014716, sequence_trial_down=0.00055538, sequence_last_up=2.4744e-08, sequence_last_down=1.4136e-07, sequence_sum_peak=0.18813, settle_up_ns=14.719, settle_down_ns=27.217, settle_ns=27.217, residue_up_lsb=0.04709, residue_down_lsb=0.028505, residue_lsb=0.04709, strobe_residue_lsb=0.048588, sequence_settle_ns=31.338, sequence_residue_lsb=0.17772, sum_excursion_mv=188.13
iv_loop sf_cold_high_supply_low_resistors: ugf_hz=8.8181e+07..1.1871e+08, phase_c=-116.51..-109.65, return_word=-4.382..-2.6179, pm_deg=63.489, ugf_mhz=88.181, gm_db=9.6521, return_min_db=-4.382
bias_loop sf_cold_high_supply_low_resistors: feedback_error_mv=-0.074906, ugf_hz=1.9612e+06, phase_at_ugf=-110.21, pm_deg=69.795, ugf_mhz=1.9612, loop_gain_db=70.21
autozero_loop sf_cold_high_supply_low_resistors: ugf_track=1.9705e+07, phase_track=-89.995, ugf_reset=1.942e+07, phase_reset=-95.74, pm_deg=84.26, ugf_mhz=19.42
bias_startup sf_cold_high_supply_low_resistors: startup_source_p_us=4.475, source_p_ua=127.49, startup_reference_us=4.255, startup_source_n_us=5.0632, source_n_ua=127.35, startup_us=5.0632, feedback_v=0.89992
dac_psrr sf_cold_high_supply_low_resistors: iv_supply_ua=405.25, psrr_db=37.011
dac_step sf_cold_high_supply_low_resistors vdd=1.98: strobe_error=9.5852e-05..0.00015184, trial_error=8.9079e-05..0.00014716, last_outside=2.4744e-08..3.7242e-08, sum_peak=0.18093..0.18115, sequence_trial_up=0.00014716, sequence_trial_down=0.00055538, sequence_last_up=2.4744e-08, sequence_last_down=1.4136e-07, sequence_sum_peak=0.18813, settle_up_ns=14.719, settle_down_ns=27.217, settle_ns=27.217, residue_up_lsb=0.04709, residue_down_lsb=0.028505, residue_lsb=0.04709, strobe_residue_lsb=0.048588, sequence_settle_ns=31.338, sequence_residue_lsb=0.17772, sum_excursion_mv=188.13
comparator_decision sf_cold_high_supply_low_resistors: first=4.8792e-08..1.98, second=-4.1651e-06..1.98, delay_first=4.6654e-10..4.6823e-10, delay_second=4.9836e-10..6.0716e-10, first_level_lsb=-0.53342..-0.53342, second_level_lsb=1.3568..1.3568, level_down=-64.499, overdrive_down_lsb=0.4991, level_up=63.325, overdrive_up_lsb=-0.32458, decision_errors=0, t_decision_ns=0.60716
switch_resistance sf_cold_high_supply_low_resistors: s1_ron_min_ohm=67.771, s1_ron_max_ohm=70.185, s2_ron_min_ohm=68.039, s2_ron_max_ohm=70.575, ron_max_ohm=70.575
row dac_inl, met on the schematic: 0.348454 LSB (at most 1) at sf_cold_high_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.348454 LSB (at most 0.5) at sf_cold_high_supply_low_resistors
row dac_settling, met on the schematic: 27.2166 ns (at most 45) at sf_cold_high_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 63.4888 deg (at least 55) at sf_cold_high_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 69.7947 deg (at least 55) at sf_cold_high_supply_low_resistors
row autozero_phase_margin, met on the schematic: 84.2599 deg (at least 55) at sf_cold_high_supply_low_resistors
row bias_startup, met on the schematic: 5.06321 us (at most 10) at sf_cold_high_supply_low_resistors
row dac_psrr, met on the schematic: 37.0105 dB (at least 30) at sf_cold_high_supply_low_resistors
row dac_saturation_margin, met on the schematic: 56.1134 mV (at least 15) at sf_cold_high_supply_low_resistors
row dac_gain_error, missed on the schematic: 0.167819 LSB (at most 0.127) at sf_cold_high_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0470899 LSB (at most 0.1) at sf_cold_high_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 27.2166 ns (at most 45) at sf_cold_high_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 9.65214 dB (at least 10) at sf_cold_high_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_cold_high_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.607155 ns (at most 12) at sf_cold_high_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 70.5749 Ohm (at most 13000) at sf_cold_high_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_cold_high_supply_low_resistors/spec
```

## sf_cold_high_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity sf_cold_high_supply_high_resistors: sat_margin_p_source_mv=54.14, sat_margin_p_cascode_mv=117.71, sat_margin_p_divider_mv=104.07, sat_margin_p_half_source_mv=68.796, sat_margin_p_half_cascode_mv=304.23, sat_margin_n_source_mv=99.521, sat_margin_n_cascode_mv=137.9, sat_margin_n_divider_mv=333.83, sat_margin_n_half_source_mv=112.39, sat_margin_n_half_cascode_mv=498.15, sat_margin_min_mv=54.14, dnl_max_lsb=0.13612, inl_max_lsb=0.3708, lsb_mv=3.1201, monotonic=1, gain_p_error_lsb=-0.072338, gain_n_error_lsb=-0.13291, gain_error_max_lsb=0.13291
dac_step sf_cold_high_supply_high_resistors: strobe_error=6.6397e-05..0.00022184, trial_error=7.102e-05..0.00019644, last_outside=3.3361e-08..4.5964e-08, sum_peak=0.14815..0.1546, sequence_trial_up=0.00019644, sequence_trial_down=0.00065929, sequence_last_up=3.3361e-08, sequence_last_down=1.4859e-07, sequence_sum_peak=0.1546, settle_up_ns=23.336, settle_down_ns=35.939, settle_ns=35.939, residue_up_lsb=0.06286, residue_down_lsb=0.022727, residue_lsb=0.06286, strobe_residue_lsb=0.07099, sequence_settle_ns=38.567, sequence_residue_lsb=0.21097, sum_excursion_mv=154.6
iv_loop sf_cold_high_supply_high_resistors: ugf_hz=5.912e+07..7.5756e+07, phase_c=-109.09..-102.98, return_word=-2.7677..-1.7353, pm_deg=70.908, ugf_mhz=59.12, gm_db=12.774, return_min_db=-2.7677
bias_loop sf_cold_high_supply_high_resistors: feedback_error_mv=0.0078917, ugf_hz=2.089e+06, phase_at_ugf=-115.62, pm_deg=64.379, ugf_mhz=2.089, loop_gain_db=71.892
autozero_loop sf_cold_high_supply_high_resistors: ugf_track=1.5948e+07, phase_track=-87.637, ugf_reset=1.5701e+07, phase_reset=-93.659, pm_deg=86.341, ugf_mhz=15.701
bias_startup sf_cold_high_supply_high_resistors: startup_source_p_us=4.832, source_p_ua=127.5, startup_reference_us=4.272, startup_source_n_us=5.4686, source_n_ua=127.39, startup_us=5.4686, feedback_v=0.90001
dac_psrr sf_cold_high_supply_high_resistors: iv_supply_ua=405.32, psrr_db=35.785
dac_step sf_cold_high_supply_high_resistors vdd=1.98: strobe_error=6.6397e-05..0.00022184, trial_error=7.102e-05..0.00019644, last_outside=3.3361e-08..4.5964e-08, sum_peak=0.14815..0.1546, sequence_trial_up=0.00019644, sequence_trial_down=0.00065929, sequence_last_up=3.3361e-08, sequence_last_down=1.4859e-07, sequence_sum_peak=0.1546, settle_up_ns=23.336, settle_down_ns=35.939, settle_ns=35.939, residue_up_lsb=0.06286, residue_down_lsb=0.022727, residue_lsb=0.06286, strobe_residue_lsb=0.07099, sequence_settle_ns=38.567, sequence_residue_lsb=0.21097, sum_excursion_mv=154.6
comparator_decision sf_cold_high_supply_high_resistors: first=4.8809e-08..1.98, second=-4.6517e-06..1.98, delay_first=4.6654e-10..4.6688e-10, delay_second=4.975e-10..6.0685e-10, first_level_lsb=-0.5354..-0.53539, second_level_lsb=1.3577..1.3577, level_down=-64.515, overdrive_down_lsb=0.51479, level_up=63.333, overdrive_up_lsb=-0.33306, decision_errors=0, t_decision_ns=0.60685
switch_resistance sf_cold_high_supply_high_resistors: s1_ron_min_ohm=66.26, s1_ron_max_ohm=68.84, s2_ron_min_ohm=66.657, s2_ron_max_ohm=69.283, ron_max_ohm=69.283
row dac_inl, met on the schematic: 0.370799 LSB (at most 1) at sf_cold_high_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.370799 LSB (at most 0.5) at sf_cold_high_supply_high_resistors
row dac_settling, met on the schematic: 35.9388 ns (at most 45) at sf_cold_high_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 70.9076 deg (at least 55) at sf_cold_high_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 64.3785 deg (at least 55) at sf_cold_high_supply_high_resistors
row autozero_phase_margin, met on the schematic: 86.341 deg (at least 55) at sf_cold_high_supply_high_resistors
row bias_startup, met on the schematic: 5.46862 us (at most 10) at sf_cold_high_supply_high_resistors
row dac_psrr, met on the schematic: 35.7847 dB (at least 30) at sf_cold_high_supply_high_resistors
row dac_saturation_margin, met on the schematic: 54.1403 mV (at least 15) at sf_cold_high_supply_high_resistors
row dac_gain_error, missed on the schematic: 0.132911 LSB (at most 0.127) at sf_cold_high_supply_high_resistors
row dac_step_residue, met on the schematic: 0.0628602 LSB (at most 0.1) at sf_cold_high_supply_high_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.9388 ns (at most 45) at sf_cold_high_supply_high_resistors vdd=1.98
row iv_gain_margin, met on the schematic: 12.7743 dB (at least 10) at sf_cold_high_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_cold_high_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.606853 ns (at most 12) at sf_cold_high_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 69.2832 Ohm (at most 13000) at sf_cold_high_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_cold_high_supply_high_resistors/spec
```

## sf_hot_high_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity sf_hot_high_supply_low_resistors: sat_margin_p_source_mv=65.396, sat_margin_p_cascode_mv=30.412, sat_margin_p_divider_mv=72.945, sat_margin_p_half_source_mv=88.487, sat_margin_p_half_cascode_mv=234.7, sat_margin_n_source_mv=123.62, sat_margin_n_cascode_mv=116.29, sat_margin_n_divider_mv=158.87, sat_margin_n_half_source_mv=140.46, sat_margin_n_half_cascode_mv=328.52, sat_margin_min_mv=30.412, dnl_max_lsb=0.12063, inl_max_lsb=0.32309, lsb_mv=3.121, monotonic=1, gain_p_error_lsb=-0.046957, gain_n_error_lsb=-0.12618, gain_error_max_lsb=0.12618
dac_step sf_hot_high_supply_low_resistors: strobe_error=0.00013187..0.00020565, trial_error=0.00011859..0.00019904, last_outside=2.9417e-08..4.506e-08, sum_peak=0.18234..0.18539, sequence_trial_up=0.00011859, sequence_trial_down=0.00067434, sequence_last_up=2.9417e-08, sequence_last_down=1.526e-07, sequence_sum_peak=0.19271, settle_up_ns=19.392, settle_down_ns=35.035, settle_ns=35.035, residue_up_lsb=0.03795, residue_down_lsb=0.063691, residue_lsb=0.063691, strobe_residue_lsb=0.065809, sequence_settle_ns=42.575, sequence_residue_lsb=0.21579, sum_excursion_mv=192.71
iv_loop sf_hot_high_supply_low_resistors: ugf_hz=7.1128e+07..1.093e+08, phase_c=-114.85..-105.06, return_word=-8.1117..-4.1741, pm_deg=65.152, ugf_mhz=71.128, gm_db=5.2287, return_min_db=-8.1117
bias_loop sf_hot_high_supply_low_resistors: feedback_error_mv=-0.072291, ugf_hz=1.3868e+06, phase_at_ugf=-104.48, pm_deg=75.518, ugf_mhz=1.3868, loop_gain_db=68.483
autozero_loop sf_hot_high_supply_low_resistors: ugf_track=1.5546e+07, phase_track=-94.393, ugf_reset=1.5458e+07, phase_reset=-98.996, pm_deg=81.004, ugf_mhz=15.458
bias_startup sf_hot_high_supply_low_resistors: startup_source_p_us=4.3942, source_p_ua=127.5, startup_reference_us=4.116, startup_source_n_us=4.796, source_n_ua=127.37, startup_us=4.796, feedback_v=0.89993
dac_psrr sf_hot_high_supply_low_resistors: iv_supply_ua=439.64, psrr_db=38.1
dac_step sf_hot_high_supply_low_resistors vdd=1.98: strobe_error=0.00013187..0.00020565, trial_error=0.00011859..0.00019904, last_outside=2.9417e-08..4.506e-08, sum_peak=0.18234..0.18539, sequence_trial_up=0.00011859, sequence_trial_down=0.00067434, sequence_last_up=2.9417e-08, sequence_last_down=1.526e-07, sequence_sum_peak=0.19271, settle_up_ns=19.392, settle_down_ns=35.035, settle_ns=35.035, residue_up_lsb=0.03795, residue_down_lsb=0.063691, residue_lsb=0.063691, strobe_residue_lsb=0.065809, sequence_settle_ns=42.575, sequence_residue_lsb=0.21579, sum_excursion_mv=192.71
comparator_decision sf_hot_high_supply_low_resistors: first=1.2983e-07..1.98, second=-2.6966e-05..1.98, delay_first=4.6646e-10..4.811e-10, delay_second=5.0546e-10..6.6322e-10, first_level_lsb=-0.52597, second_level_lsb=1.3761..1.3761, level_down=-64.512, overdrive_down_lsb=0.51246, level_up=63.342, overdrive_up_lsb=-0.34202, decision_errors=0, t_decision_ns=0.66322
switch_resistance sf_hot_high_supply_low_resistors: s1_ron_min_ohm=90.339, s1_ron_max_ohm=94.855, s2_ron_min_ohm=90.182, s2_ron_max_ohm=94.685, ron_max_ohm=94.855
row dac_inl, met on the schematic: 0.323091 LSB (at most 1) at sf_hot_high_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.323091 LSB (at most 0.5) at sf_hot_high_supply_low_resistors
row dac_settling, met on the schematic: 35.0351 ns (at most 45) at sf_hot_high_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 65.1519 deg (at least 55) at sf_hot_high_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.5181 deg (at least 55) at sf_hot_high_supply_low_resistors
row autozero_phase_margin, met on the schematic: 81.0039 deg (at least 55) at sf_hot_high_supply_low_resistors
row bias_startup, met on the schematic: 4.79599 us (at most 10) at sf_hot_high_supply_low_resistors
row dac_psrr, met on the schematic: 38.1004 dB (at least 30) at sf_hot_high_supply_low_resistors
row dac_saturation_margin, met on the schematic: 30.4118 mV (at least 15) at sf_hot_high_supply_low_resistors
row dac_gain_error, met on the schematic: 0.126185 LSB (at most 0.127) at sf_hot_high_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0636913 LSB (at most 0.1) at sf_hot_high_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.0351 ns (at most 45) at sf_hot_high_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 5.22874 dB (at least 10) at sf_hot_high_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_hot_high_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.663221 ns (at most 12) at sf_hot_high_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 94.855 Ohm (at most 13000) at sf_hot_high_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_hot_high_supply_low_resistors/spec
```

## sf_hot_high_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity sf_hot_high_supply_high_resistors: sat_margin_p_source_mv=62.538, sat_margin_p_cascode_mv=59.509, sat_margin_p_divider_mv=87.115, sat_margin_p_half_source_mv=85.369, sat_margin_p_half_cascode_mv=259.86, sat_margin_n_source_mv=104.51, sat_margin_n_cascode_mv=121.94, sat_margin_n_divider_mv=228.59, sat_margin_n_half_source_mv=121.18, sat_margin_n_half_cascode_mv=396.74, sat_margin_min_mv=59.509, dnl_max_lsb=0.12486, inl_max_lsb=0.33717, lsb_mv=3.1215, monotonic=1, gain_p_error_lsb=-0.03262, gain_n_error_lsb=-0.087996, gain_error_max_lsb=0.087996
dac_step sf_hot_high_supply_high_resistors: strobe_error=3.7401e-05..0.00022694, trial_error=5.9723e-05..0.0001896, last_outside=3.1666e-08..5.5262e-08, sum_peak=0.14758..0.15757, sequence_trial_up=0.0001896, sequence_trial_down=0.00069416, sequence_last_up=3.1666e-08, sequence_last_down=1.6086e-07, sequence_sum_peak=0.15757, settle_up_ns=21.641, settle_down_ns=45.237, settle_ns=45.237, residue_up_lsb=0.060671, residue_down_lsb=0.019111, residue_lsb=0.060671, strobe_residue_lsb=0.072621, sequence_settle_ns=50.838, sequence_residue_lsb=0.22213, sum_excursion_mv=157.57
iv_loop sf_hot_high_supply_high_resistors: ugf_hz=4.8683e+07..6.7326e+07, phase_c=-109.07..-100.58, return_word=-5.0028..-2.9124, pm_deg=70.93, ugf_mhz=48.683, gm_db=7.9686, return_min_db=-5.0028
bias_loop sf_hot_high_supply_high_resistors: feedback_error_mv=0.034922, ugf_hz=1.4907e+06, phase_at_ugf=-109.45, pm_deg=70.551, ugf_mhz=1.4907, loop_gain_db=69.685
autozero_loop sf_hot_high_supply_high_resistors: ugf_track=1.2576e+07, phase_track=-92.195, ugf_reset=1.2502e+07, phase_reset=-97.013, pm_deg=82.987, ugf_mhz=12.502
bias_startup sf_hot_high_supply_high_resistors: startup_source_p_us=4.6634, source_p_ua=127.52, startup_reference_us=4.0703, startup_source_n_us=5.2703, source_n_ua=127.41, startup_us=5.2703, feedback_v=0.90004
dac_psrr sf_hot_high_supply_high_resistors: iv_supply_ua=439.7, psrr_db=37.194
dac_step sf_hot_high_supply_high_resistors vdd=1.98: strobe_error=3.7401e-05..0.00022694, trial_error=5.9723e-05..0.0001896, last_outside=3.1666e-08..5.5262e-08, sum_peak=0.14758..0.15757, sequence_trial_up=0.0001896, sequence_trial_down=0.00069416, sequence_last_up=3.1666e-08, sequence_last_down=1.6086e-07, sequence_sum_peak=0.15757, settle_up_ns=21.641, settle_down_ns=45.237, settle_ns=45.237, residue_up_lsb=0.060671, residue_down_lsb=0.019111, residue_lsb=0.060671, strobe_residue_lsb=0.072621, sequence_settle_ns=50.838, sequence_residue_lsb=0.22213, sum_excursion_mv=157.57
comparator_decision sf_hot_high_supply_high_resistors: first=1.2993e-07..1.98, second=-1.5917e-05..1.98, delay_first=4.6646e-10..4.8094e-10, delay_second=5.0568e-10..6.6806e-10, first_level_lsb=-0.52718..-0.52718, second_level_lsb=1.3777..1.3777, level_down=-64.531, overdrive_down_lsb=0.53146, level_up=63.352, overdrive_up_lsb=-0.35206, decision_errors=0, t_decision_ns=0.66806
switch_resistance sf_hot_high_supply_high_resistors: s1_ron_min_ohm=87.915, s1_ron_max_ohm=92.619, s2_ron_min_ohm=87.769, s2_ron_max_ohm=92.507, ron_max_ohm=92.619
row dac_inl, met on the schematic: 0.337169 LSB (at most 1) at sf_hot_high_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.337169 LSB (at most 0.5) at sf_hot_high_supply_high_resistors
row dac_settling, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_high_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 70.9295 deg (at least 55) at sf_hot_high_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 70.5513 deg (at least 55) at sf_hot_high_supply_high_resistors
row autozero_phase_margin, met on the schematic: 82.987 deg (at least 55) at sf_hot_high_supply_high_resistors
row bias_startup, met on the schematic: 5.27029 us (at most 10) at sf_hot_high_supply_high_resistors
row dac_psrr, met on the schematic: 37.194 dB (at least 30) at sf_hot_high_supply_high_resistors
row dac_saturation_margin, met on the schematic: 59.5087 mV (at least 15) at sf_hot_high_supply_high_resistors
row dac_gain_error, met on the schematic: 0.087996 LSB (at most 0.127) at sf_hot_high_supply_high_resistors
row dac_step_residue, met on the schematic: 0.060671 LSB (at most 0.1) at sf_hot_high_supply_high_resistors
row dac_settling_slow_hot_high_supply, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_high_supply_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 7.96862 dB (at least 10) at sf_hot_high_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at sf_hot_high_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.66806 ns (at most 12) at sf_hot_high_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 92.6189 Ohm (at most 13000) at sf_hot_high_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/sf_hot_high_supply_high_resistors/spec
```

## fs_cold_low_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity fs_cold_low_supply_low_resistors: sat_margin_p_source_mv=75.998, sat_margin_p_cascode_mv=218.13, sat_margin_p_divider_mv=86.27, sat_margin_p_half_source_mv=95.201, sat_margin_p_half_cascode_mv=426.01, sat_margin_n_source_mv=118.84, sat_margin_n_cascode_mv=130.91, sat_margin_n_divider_mv=130.23, sat_margin_n_half_source_mv=116.26, sat_margin_n_half_cascode_mv=429.65, sat_margin_min_mv=75.998, dnl_max_lsb=0.11145, inl_max_lsb=0.1377, lsb_mv=3.1216, monotonic=1, gain_p_error_lsb=-0.05413, gain_n_error_lsb=-0.079137, gain_error_max_lsb=0.079137
dac_step fs_cold_low_supply_low_resistors: strobe_error=1.408e-05..0.0003353, trial_error=9.3185e-06..0.00029493, last_outside=2.4505e-08..2.9936e-08, sum_peak=0.15426..0.17035, sequence_trial_up=9.3185e-06, sequence_trial_down=0.00079485, sequence_last_up=2.4505e-08, sequence_last_down=1.3673e-07, sequence_sum_peak=0.17035, settle_up_ns=14.48, settle_down_ns=19.911, settle_ns=19.911, residue_up_lsb=0.0029819, residue_down_lsb=0.094379, residue_lsb=0.094379, strobe_residue_lsb=0.1073, sequence_settle_ns=26.706, sequence_residue_lsb=0.25435, sum_excursion_mv=170.35
iv_loop fs_cold_low_supply_low_resistors: ugf_hz=7.829e+07..1.2729e+08, phase_c=-110.24..-100.38, return_word=-10.694..-3.9776, pm_deg=69.764, ugf_mhz=78.29, gm_db=3.3511, return_min_db=-10.694
bias_loop fs_cold_low_supply_low_resistors: feedback_error_mv=-0.14135, ugf_hz=1.9727e+06, phase_at_ugf=-110.96, pm_deg=69.043, ugf_mhz=1.9727, loop_gain_db=56.592
autozero_loop fs_cold_low_supply_low_resistors: ugf_track=1.6911e+07, phase_track=-101.63, ugf_reset=1.6701e+07, phase_reset=-106.34, pm_deg=73.66, ugf_mhz=16.701
bias_startup fs_cold_low_supply_low_resistors: startup_source_p_us=4.9825, source_p_ua=127.5, startup_reference_us=5.0779, startup_source_n_us=6.4479, source_n_ua=127.33, startup_us=6.4479, feedback_v=0.89986
dac_psrr fs_cold_low_supply_low_resistors: iv_supply_ua=386.91, psrr_db=34.498
dac_step fs_cold_low_supply_low_resistors vdd=1.98: strobe_error=6.6591e-05..7.7913e-05, trial_error=5.3762e-05..7.0752e-05, last_outside=2.6809e-08..3.8951e-08, sum_peak=0.14575..0.16774, sequence_trial_up=7.0752e-05, sequence_trial_down=0.00070862, sequence_last_up=2.6809e-08, sequence_last_down=1.4377e-07, sequence_sum_peak=0.16774, settle_up_ns=16.784, settle_down_ns=28.926, settle_ns=28.926, residue_up_lsb=0.022641, residue_down_lsb=0.017204, residue_lsb=0.022641, strobe_residue_lsb=0.024932, sequence_settle_ns=33.742, sequence_residue_lsb=0.22676, sum_excursion_mv=167.74
comparator_decision fs_cold_low_supply_low_resistors: first=-1.7178e-07..1.62, second=3.041e-05..1.62, delay_first=6.5711e-10..6.8869e-10, delay_second=7.1069e-10..7.9763e-10, first_level_lsb=-0.54466..-0.54466, second_level_lsb=1.4021..1.4021, level_down=-64.533, overdrive_down_lsb=0.53332, level_up=63.342, overdrive_up_lsb=-0.34159, decision_errors=0, t_decision_ns=0.79763
switch_resistance fs_cold_low_supply_low_resistors: s1_ron_min_ohm=87.746, s1_ron_max_ohm=92.3, s2_ron_min_ohm=89.218, s2_ron_max_ohm=93.83, ron_max_ohm=93.83
row dac_inl, met on the schematic: 0.137695 LSB (at most 1) at fs_cold_low_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.137695 LSB (at most 0.5) at fs_cold_low_supply_low_resistors
row dac_settling, met on the schematic: 19.9113 ns (at most 45) at fs_cold_low_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 69.7642 deg (at least 55) at fs_cold_low_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 69.0433 deg (at least 55) at fs_cold_low_supply_low_resistors
row autozero_phase_margin, met on the schematic: 73.6604 deg (at least 55) at fs_cold_low_supply_low_resistors
row bias_startup, met on the schematic: 6.44792 us (at most 10) at fs_cold_low_supply_low_resistors
row dac_psrr, met on the schematic: 34.498 dB (at least 30) at fs_cold_low_supply_low_resistors
row dac_saturation_margin, met on the schematic: 75.9982 mV (at least 15) at fs_cold_low_supply_low_resistors
row dac_gain_error, met on the schematic: 0.0791367 LSB (at most 0.127) at fs_cold_low_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0943791 LSB (at most 0.1) at fs_cold_low_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 28.9264 ns (at most 45) at fs_cold_low_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 3.35112 dB (at least 10) at fs_cold_low_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_cold_low_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.797626 ns (at most 12) at fs_cold_low_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 93.8301 Ohm (at most 13000) at fs_cold_low_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_cold_low_supply_low_resistors/spec
```

## fs_cold_low_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity fs_cold_low_supply_high_resistors: sat_margin_p_source_mv=71.446, sat_margin_p_cascode_mv=250.05, sat_margin_p_divider_mv=99.003, sat_margin_p_half_source_mv=91.423, sat_margin_p_half_cascode_mv=452.06, sat_margin_n_source_mv=103.79, sat_margin_n_cascode_mv=137.23, sat_margin_n_divider_mv=194.15, sat_margin_n_half_source_mv=101.79, sat_margin_n_half_cascode_mv=488.35, sat_margin_min_mv=71.446, dnl_max_lsb=0.10049, inl_max_lsb=0.13495, lsb_mv=3.1223, monotonic=1, gain_p_error_lsb=-0.033623, gain_n_error_lsb=-0.037808, gain_error_max_lsb=0.037808
dac_step fs_cold_low_supply_high_resistors: strobe_error=3.1408e-05..0.00048273, trial_error=2.0061e-05..0.00044285, last_outside=3.684e-08..4.2277e-08, sum_peak=0.13778..0.14239, sequence_trial_up=2.0061e-05, sequence_trial_down=0.00092058, sequence_last_up=3.684e-08, sequence_last_down=1.3998e-07, sequence_sum_peak=0.14239, settle_up_ns=26.815, settle_down_ns=32.252, settle_ns=32.252, residue_up_lsb=0.0064194, residue_down_lsb=0.14171, residue_lsb=0.14171, strobe_residue_lsb=0.15447, sequence_settle_ns=29.96, sequence_residue_lsb=0.29458, sum_excursion_mv=142.38
iv_loop fs_cold_low_supply_high_resistors: ugf_hz=5.2855e+07..7.4525e+07, phase_c=-106.14..-96.906, return_word=-6.3224..-2.6238, pm_deg=73.863, ugf_mhz=52.855, gm_db=6.4518, return_min_db=-6.3224
bias_loop fs_cold_low_supply_high_resistors: feedback_error_mv=0.0068901, ugf_hz=2.0987e+06, phase_at_ugf=-116.49, pm_deg=63.513, ugf_mhz=2.0987, loop_gain_db=68.985
autozero_loop fs_cold_low_supply_high_resistors: ugf_track=1.3865e+07, phase_track=-97.216, ugf_reset=1.3672e+07, phase_reset=-102.23, pm_deg=77.771, ugf_mhz=13.672
bias_startup fs_cold_low_supply_high_resistors: startup_source_p_us=4.8202, source_p_ua=127.52, startup_reference_us=4.9802, startup_source_n_us=6.8787, source_n_ua=127.37, startup_us=6.8787, feedback_v=0.90001
dac_psrr fs_cold_low_supply_high_resistors: iv_supply_ua=386.96, psrr_db=33.024
dac_step fs_cold_low_supply_high_resistors vdd=1.98: strobe_error=0.00012964..0.00025159, trial_error=0.00010653..0.00022789, last_outside=3.1451e-08..4.6566e-08, sum_peak=0.1334..0.14438, sequence_trial_up=0.00010653, sequence_trial_down=0.00084185, sequence_last_up=3.1451e-08, sequence_last_down=1.5139e-07, sequence_sum_peak=0.14438, settle_up_ns=21.426, settle_down_ns=36.541, settle_ns=36.541, residue_up_lsb=0.03409, residue_down_lsb=0.072926, residue_lsb=0.072926, strobe_residue_lsb=0.080507, sequence_settle_ns=41.367, sequence_residue_lsb=0.26939, sum_excursion_mv=144.38
comparator_decision fs_cold_low_supply_high_resistors: first=-1.4119e-07..1.62, second=3.0047e-05..1.62, delay_first=6.5711e-10..6.8576e-10, delay_second=7.1083e-10..7.976e-10, first_level_lsb=-0.54741..-0.54741, second_level_lsb=1.3977..1.3977, level_down=-64.548, overdrive_down_lsb=0.54823, level_up=63.358, overdrive_up_lsb=-0.35823, decision_errors=0, t_decision_ns=0.7976
switch_resistance fs_cold_low_supply_high_resistors: s1_ron_min_ohm=84.336, s1_ron_max_ohm=89.069, s2_ron_min_ohm=85.373, s2_ron_max_ohm=90.151, ron_max_ohm=90.151
row dac_inl, met on the schematic: 0.134947 LSB (at most 1) at fs_cold_low_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.134947 LSB (at most 0.5) at fs_cold_low_supply_high_resistors
row dac_settling, met on the schematic: 32.252 ns (at most 45) at fs_cold_low_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 73.8629 deg (at least 55) at fs_cold_low_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 63.5127 deg (at least 55) at fs_cold_low_supply_high_resistors
row autozero_phase_margin, met on the schematic: 77.7708 deg (at least 55) at fs_cold_low_supply_high_resistors
row bias_startup, met on the schematic: 6.87872 us (at most 10) at fs_cold_low_supply_high_resistors
row dac_psrr, met on the schematic: 33.0237 dB (at least 30) at fs_cold_low_supply_high_resistors
row dac_saturation_margin, met on the schematic: 71.4458 mV (at least 15) at fs_cold_low_supply_high_resistors
row dac_gain_error, met on the schematic: 0.0378077 LSB (at most 0.127) at fs_cold_low_supply_high_resistors
row dac_step_residue, missed on the schematic: 0.141711 LSB (at most 0.1) at fs_cold_low_supply_high_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 36.5411 ns (at most 45) at fs_cold_low_supply_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 6.45183 dB (at least 10) at fs_cold_low_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_cold_low_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.797597 ns (at most 12) at fs_cold_low_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 90.1515 Ohm (at most 13000) at fs_cold_low_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_cold_low_supply_high_resistors/spec
```

## fs_hot_low_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity fs_hot_low_supply_low_resistors: sat_margin_p_source_mv=89.723, sat_margin_p_cascode_mv=149.45, sat_margin_p_divider_mv=58.623, sat_margin_p_half_source_mv=115.09, sat_margin_p_half_cascode_mv=361.24, sat_margin_n_source_mv=128.68, sat_margin_n_cascode_mv=107.98, sat_margin_n_divider_mv=57.288, sat_margin_n_half_source_mv=131.28, sat_margin_n_half_cascode_mv=344.47, sat_margin_min_mv=57.288, dnl_max_lsb=0.1478, inl_max_lsb=0.17734, lsb_mv=3.1205, monotonic=1, gain_p_error_lsb=-0.085156, gain_n_error_lsb=-0.11509, gain_error_max_lsb=0.11509
dac_step fs_hot_low_supply_low_resistors: strobe_error=5.6129e-06..0.00032079, trial_error=9.9815e-07..0.00030725, last_outside=3.4262e-08..3.8101e-08, sum_peak=0.20269..0.20291, sequence_trial_up=9.9815e-07, sequence_trial_down=0.00085682, sequence_last_up=3.4262e-08, sequence_last_down=1.3946e-07, sequence_sum_peak=0.2066, settle_up_ns=24.237, settle_down_ns=28.076, settle_ns=28.076, residue_up_lsb=0.00031941, residue_down_lsb=0.09832, residue_lsb=0.09832, strobe_residue_lsb=0.10265, sequence_settle_ns=29.431, sequence_residue_lsb=0.27418, sum_excursion_mv=206.6
iv_loop fs_hot_low_supply_low_resistors: ugf_hz=7.2419e+07..1.2523e+08, phase_c=-130.26..-110.66, return_word=-7.718..-3.5053, pm_deg=49.743, ugf_mhz=72.419, gm_db=5.4747, return_min_db=-7.718
bias_loop fs_hot_low_supply_low_resistors: feedback_error_mv=-0.097733, ugf_hz=1.3864e+06, phase_at_ugf=-104.33, pm_deg=75.666, ugf_mhz=1.3864, loop_gain_db=63.976
autozero_loop fs_hot_low_supply_low_resistors: ugf_track=1.3862e+07, phase_track=-100.96, ugf_reset=1.3741e+07, phase_reset=-104.92, pm_deg=75.084, ugf_mhz=13.741
bias_startup fs_hot_low_supply_low_resistors: startup_source_p_us=4.7402, source_p_ua=127.49, startup_reference_us=4.4602, startup_source_n_us=5.5685, source_n_ua=127.35, startup_us=5.5685, feedback_v=0.8999
dac_psrr fs_hot_low_supply_low_resistors: iv_supply_ua=444.06, psrr_db=34.907
dac_step fs_hot_low_supply_low_resistors vdd=1.98: strobe_error=5.7886e-05..7.392e-05, trial_error=5.9156e-05..6.1951e-05, last_outside=3.0506e-08..4.5362e-08, sum_peak=0.19379..0.19775, sequence_trial_up=6.1951e-05, sequence_trial_down=0.0007684, sequence_last_up=3.0506e-08, sequence_last_down=1.5269e-07, sequence_sum_peak=0.19775, settle_up_ns=20.481, settle_down_ns=35.337, settle_ns=35.337, residue_up_lsb=0.019824, residue_down_lsb=0.01893, residue_lsb=0.019824, strobe_residue_lsb=0.023654, sequence_settle_ns=42.661, sequence_residue_lsb=0.24589, sum_excursion_mv=197.75
comparator_decision fs_hot_low_supply_low_resistors: first=1.2761e-07..1.62, second=-1.7583e-05..1.62, delay_first=6.5339e-10..6.76e-10, delay_second=6.9961e-10..8.123e-10, first_level_lsb=-0.53461..-0.53461, second_level_lsb=1.4166..1.4166, level_down=-64.533, overdrive_down_lsb=0.53307, level_up=63.356, overdrive_up_lsb=-0.35606, decision_errors=0, t_decision_ns=0.8123
switch_resistance fs_hot_low_supply_low_resistors: s1_ron_min_ohm=117.01, s1_ron_max_ohm=123.99, s2_ron_min_ohm=119.54, s2_ron_max_ohm=126, ron_max_ohm=126
row dac_inl, met on the schematic: 0.177339 LSB (at most 1) at fs_hot_low_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.177339 LSB (at most 0.5) at fs_hot_low_supply_low_resistors
row dac_settling, met on the schematic: 28.0759 ns (at most 45) at fs_hot_low_supply_low_resistors
row iv_amp_phase_margin, missed on the schematic: 49.7427 deg (at least 55) at fs_hot_low_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.666 deg (at least 55) at fs_hot_low_supply_low_resistors
row autozero_phase_margin, met on the schematic: 75.0837 deg (at least 55) at fs_hot_low_supply_low_resistors
row bias_startup, met on the schematic: 5.5685 us (at most 10) at fs_hot_low_supply_low_resistors
row dac_psrr, met on the schematic: 34.9067 dB (at least 30) at fs_hot_low_supply_low_resistors
row dac_saturation_margin, met on the schematic: 57.2885 mV (at least 15) at fs_hot_low_supply_low_resistors
row dac_gain_error, met on the schematic: 0.115087 LSB (at most 0.127) at fs_hot_low_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0983203 LSB (at most 0.1) at fs_hot_low_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.3365 ns (at most 45) at fs_hot_low_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 5.47471 dB (at least 10) at fs_hot_low_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_hot_low_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.812303 ns (at most 12) at fs_hot_low_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 126.004 Ohm (at most 13000) at fs_hot_low_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_hot_low_supply_low_resistors/spec
```

## fs_hot_low_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity fs_hot_low_supply_high_resistors: sat_margin_p_source_mv=84.453, sat_margin_p_cascode_mv=186.16, sat_margin_p_divider_mv=74.534, sat_margin_p_half_source_mv=109.8, sat_margin_p_half_cascode_mv=392.14, sat_margin_n_source_mv=110.08, sat_margin_n_cascode_mv=119.27, sat_margin_n_divider_mv=138.29, sat_margin_n_half_source_mv=113.41, sat_margin_n_half_cascode_mv=414.64, sat_margin_min_mv=74.534, dnl_max_lsb=0.095006, inl_max_lsb=0.13806, lsb_mv=3.1215, monotonic=1, gain_p_error_lsb=-0.06593, gain_n_error_lsb=-0.068656, gain_error_max_lsb=0.068656
dac_step fs_hot_low_supply_high_resistors: strobe_error=2.047e-05..0.0004052, trial_error=8.7318e-06..0.00040497, last_outside=3.2203e-08..4.2524e-08, sum_peak=0.16627..0.16636, sequence_trial_up=8.7318e-06, sequence_trial_down=0.00086381, sequence_last_up=3.2203e-08, sequence_last_down=1.4095e-07, sequence_sum_peak=0.16885, settle_up_ns=22.178, settle_down_ns=32.499, settle_ns=32.499, residue_up_lsb=0.0027942, residue_down_lsb=0.12959, residue_lsb=0.12959, strobe_residue_lsb=0.12967, sequence_settle_ns=30.929, sequence_residue_lsb=0.27642, sum_excursion_mv=168.85
iv_loop fs_hot_low_supply_high_resistors: ugf_hz=4.8968e+07..7.3089e+07, phase_c=-114.61..-104.72, return_word=-4.9681..-2.3542, pm_deg=65.386, ugf_mhz=48.968, gm_db=8.7207, return_min_db=-4.9681
bias_loop fs_hot_low_supply_high_resistors: feedback_error_mv=0.036878, ugf_hz=1.4931e+06, phase_at_ugf=-109.42, pm_deg=70.583, ugf_mhz=1.4931, loop_gain_db=70.311
autozero_loop fs_hot_low_supply_high_resistors: ugf_track=1.132e+07, phase_track=-97.048, ugf_reset=1.121e+07, phase_reset=-101.24, pm_deg=78.763, ugf_mhz=11.21
bias_startup fs_hot_low_supply_high_resistors: startup_source_p_us=4.6997, source_p_ua=127.51, startup_reference_us=4.6198, startup_source_n_us=6.0498, source_n_ua=127.4, startup_us=6.0498, feedback_v=0.90004
dac_psrr fs_hot_low_supply_high_resistors: iv_supply_ua=444.1, psrr_db=35.067
dac_step fs_hot_low_supply_high_resistors vdd=1.98: strobe_error=0.00013059..0.00013566, trial_error=9.4969e-05..0.00010546, last_outside=3.9774e-08..5.5741e-08, sum_peak=0.15576..0.16096, sequence_trial_up=0.00010546, sequence_trial_down=0.00079751, sequence_last_up=3.9774e-08, sequence_last_down=1.6109e-07, sequence_sum_peak=0.16096, settle_up_ns=29.749, settle_down_ns=45.716, settle_ns=45.716, residue_up_lsb=0.033747, residue_down_lsb=0.03039, residue_lsb=0.033747, strobe_residue_lsb=0.04341, sequence_settle_ns=51.062, sequence_residue_lsb=0.2552, sum_excursion_mv=160.96
comparator_decision fs_hot_low_supply_high_resistors: first=1.2762e-07..1.62, second=-1.7031e-05..1.62, delay_first=6.534e-10..6.7347e-10, delay_second=7.0228e-10..8.1653e-10, first_level_lsb=-0.53636..-0.53636, second_level_lsb=1.4101..1.4101, level_down=-64.544, overdrive_down_lsb=0.54378, level_up=63.38, overdrive_up_lsb=-0.38004, decision_errors=0, t_decision_ns=0.81653
switch_resistance fs_hot_low_supply_high_resistors: s1_ron_min_ohm=112.62, s1_ron_max_ohm=119.82, s2_ron_min_ohm=114.41, s2_ron_max_ohm=121.26, ron_max_ohm=121.26
row dac_inl, met on the schematic: 0.138063 LSB (at most 1) at fs_hot_low_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.138063 LSB (at most 0.5) at fs_hot_low_supply_high_resistors
row dac_settling, met on the schematic: 32.499 ns (at most 45) at fs_hot_low_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 65.3861 deg (at least 55) at fs_hot_low_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 70.5827 deg (at least 55) at fs_hot_low_supply_high_resistors
row autozero_phase_margin, met on the schematic: 78.7628 deg (at least 55) at fs_hot_low_supply_high_resistors
row bias_startup, met on the schematic: 6.04977 us (at most 10) at fs_hot_low_supply_high_resistors
row dac_psrr, met on the schematic: 35.0671 dB (at least 30) at fs_hot_low_supply_high_resistors
row dac_saturation_margin, met on the schematic: 74.5345 mV (at least 15) at fs_hot_low_supply_high_resistors
row dac_gain_error, met on the schematic: 0.0686563 LSB (at most 0.127) at fs_hot_low_supply_high_resistors
row dac_step_residue, missed on the schematic: 0.129589 LSB (at most 0.1) at fs_hot_low_supply_high_resistors
row dac_settling_slow_hot_high_supply, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_low_supply_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 8.72068 dB (at least 10) at fs_hot_low_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_hot_low_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.816531 ns (at most 12) at fs_hot_low_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 121.26 Ohm (at most 13000) at fs_hot_low_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_hot_low_supply_high_resistors/spec
```

## fs_cold_high_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity fs_cold_high_supply_low_resistors: sat_margin_p_source_mv=76.885, sat_margin_p_cascode_mv=220.39, sat_margin_p_divider_mv=109.37, sat_margin_p_half_source_mv=97.337, sat_margin_p_half_cascode_mv=504.44, sat_margin_n_source_mv=120.12, sat_margin_n_cascode_mv=137.09, sat_margin_n_divider_mv=264.39, sat_margin_n_half_source_mv=117.75, sat_margin_n_half_cascode_mv=473.58, sat_margin_min_mv=76.885, dnl_max_lsb=0.099651, inl_max_lsb=0.25285, lsb_mv=3.1208, monotonic=1, gain_p_error_lsb=-0.018717, gain_n_error_lsb=-0.11452, gain_error_max_lsb=0.11452
dac_step fs_cold_high_supply_low_resistors: strobe_error=6.6591e-05..7.7913e-05, trial_error=5.3762e-05..7.0752e-05, last_outside=2.6809e-08..3.8951e-08, sum_peak=0.14575..0.16774, sequence_trial_up=7.0752e-05, sequence_trial_down=0.00070862, sequence_last_up=2.6809e-08, sequence_last_down=1.4377e-07, sequence_sum_peak=0.16774, settle_up_ns=16.784, settle_down_ns=28.926, settle_ns=28.926, residue_up_lsb=0.022641, residue_down_lsb=0.017204, residue_lsb=0.022641, strobe_residue_lsb=0.024932, sequence_settle_ns=33.742, sequence_residue_lsb=0.22676, sum_excursion_mv=167.74
iv_loop fs_cold_high_supply_low_resistors: ugf_hz=7.978e+07..1.2308e+08, phase_c=-110.52..-99.065, return_word=-7.3504..-3.7504, pm_deg=69.483, ugf_mhz=79.78, gm_db=5.5223, return_min_db=-7.3504
bias_loop fs_cold_high_supply_low_resistors: feedback_error_mv=-0.075367, ugf_hz=2.026e+06, phase_at_ugf=-110.68, pm_deg=69.324, ugf_mhz=2.026, loop_gain_db=71.727
autozero_loop fs_cold_high_supply_low_resistors: ugf_track=1.8652e+07, phase_track=-96.48, ugf_reset=1.8491e+07, phase_reset=-101.92, pm_deg=78.077, ugf_mhz=18.491
bias_startup fs_cold_high_supply_low_resistors: startup_source_p_us=4.1295, source_p_ua=127.53, startup_reference_us=4.2372, startup_source_n_us=5.4672, source_n_ua=127.29, startup_us=5.4672, feedback_v=0.89992
dac_psrr fs_cold_high_supply_low_resistors: iv_supply_ua=470.05, psrr_db=39.892
dac_step fs_cold_high_supply_low_resistors vdd=1.98: strobe_error=6.6591e-05..7.7913e-05, trial_error=5.3762e-05..7.0752e-05, last_outside=2.6809e-08..3.8951e-08, sum_peak=0.14575..0.16774, sequence_trial_up=7.0752e-05, sequence_trial_down=0.00070862, sequence_last_up=2.6809e-08, sequence_last_down=1.4377e-07, sequence_sum_peak=0.16774, settle_up_ns=16.784, settle_down_ns=28.926, settle_ns=28.926, residue_up_lsb=0.022641, residue_down_lsb=0.017204, residue_lsb=0.022641, strobe_residue_lsb=0.024932, sequence_settle_ns=33.742, sequence_residue_lsb=0.22676, sum_excursion_mv=167.74
comparator_decision fs_cold_high_supply_low_resistors: first=3.0939e-07..1.98, second=-1.4319e-05..1.98, delay_first=4.3607e-10..4.4297e-10, delay_second=4.5589e-10..5.6236e-10, first_level_lsb=-0.54449, second_level_lsb=1.3308..1.3309, level_down=-64.542, overdrive_down_lsb=0.54208, level_up=63.287, overdrive_up_lsb=-0.28704, decision_errors=0, t_decision_ns=0.56236
switch_resistance fs_cold_high_supply_low_resistors: s1_ron_min_ohm=70.953, s1_ron_max_ohm=75.097, s2_ron_min_ohm=71.697, s2_ron_max_ohm=75.867, ron_max_ohm=75.867
row dac_inl, met on the schematic: 0.252854 LSB (at most 1) at fs_cold_high_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.252854 LSB (at most 0.5) at fs_cold_high_supply_low_resistors
row dac_settling, met on the schematic: 28.9264 ns (at most 45) at fs_cold_high_supply_low_resistors
row iv_amp_phase_margin, met on the schematic: 69.4828 deg (at least 55) at fs_cold_high_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 69.3237 deg (at least 55) at fs_cold_high_supply_low_resistors
row autozero_phase_margin, met on the schematic: 78.077 deg (at least 55) at fs_cold_high_supply_low_resistors
row bias_startup, met on the schematic: 5.46722 us (at most 10) at fs_cold_high_supply_low_resistors
row dac_psrr, met on the schematic: 39.8923 dB (at least 30) at fs_cold_high_supply_low_resistors
row dac_saturation_margin, met on the schematic: 76.8847 mV (at least 15) at fs_cold_high_supply_low_resistors
row dac_gain_error, met on the schematic: 0.114523 LSB (at most 0.127) at fs_cold_high_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0226405 LSB (at most 0.1) at fs_cold_high_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 28.9264 ns (at most 45) at fs_cold_high_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 5.52227 dB (at least 10) at fs_cold_high_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_cold_high_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.562358 ns (at most 12) at fs_cold_high_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 75.8668 Ohm (at most 13000) at fs_cold_high_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_cold_high_supply_low_resistors/spec
```

## fs_cold_high_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity fs_cold_high_supply_high_resistors: sat_margin_p_source_mv=72.226, sat_margin_p_cascode_mv=251.53, sat_margin_p_divider_mv=123.02, sat_margin_p_half_source_mv=93.626, sat_margin_p_half_cascode_mv=532.05, sat_margin_n_source_mv=104.52, sat_margin_n_cascode_mv=141.09, sat_margin_n_divider_mv=319.19, sat_margin_n_half_source_mv=102.87, sat_margin_n_half_cascode_mv=525.44, sat_margin_min_mv=72.226, dnl_max_lsb=0.10547, inl_max_lsb=0.27105, lsb_mv=3.1209, monotonic=1, gain_p_error_lsb=-0.012079, gain_n_error_lsb=-0.091496, gain_error_max_lsb=0.091496
dac_step fs_cold_high_supply_high_resistors: strobe_error=0.00012964..0.00025159, trial_error=0.00010653..0.00022789, last_outside=3.1451e-08..4.6566e-08, sum_peak=0.1334..0.14438, sequence_trial_up=0.00010653, sequence_trial_down=0.00084185, sequence_last_up=3.1451e-08, sequence_last_down=1.5139e-07, sequence_sum_peak=0.14438, settle_up_ns=21.426, settle_down_ns=36.541, settle_ns=36.541, residue_up_lsb=0.03409, residue_down_lsb=0.072926, residue_lsb=0.072926, strobe_residue_lsb=0.080507, sequence_settle_ns=41.367, sequence_residue_lsb=0.26939, sum_excursion_mv=144.38
iv_loop fs_cold_high_supply_high_resistors: ugf_hz=5.3917e+07..7.4265e+07, phase_c=-105.73..-96.382, return_word=-4.6078..-2.4627, pm_deg=74.271, ugf_mhz=53.917, gm_db=8.776, return_min_db=-4.6078
bias_loop fs_cold_high_supply_high_resistors: feedback_error_mv=0.0044847, ugf_hz=2.1513e+06, phase_at_ugf=-116.11, pm_deg=63.894, ugf_mhz=2.1513, loop_gain_db=72.855
autozero_loop fs_cold_high_supply_high_resistors: ugf_track=1.5207e+07, phase_track=-93.667, ugf_reset=1.5064e+07, phase_reset=-99.418, pm_deg=80.582, ugf_mhz=15.064
bias_startup fs_cold_high_supply_high_resistors: startup_source_p_us=4.0379, source_p_ua=127.54, startup_reference_us=4.3257, startup_source_n_us=6.0257, source_n_ua=127.31, startup_us=6.0257, feedback_v=0.90001
dac_psrr fs_cold_high_supply_high_resistors: iv_supply_ua=470.1, psrr_db=38.275
dac_step fs_cold_high_supply_high_resistors vdd=1.98: strobe_error=0.00012964..0.00025159, trial_error=0.00010653..0.00022789, last_outside=3.1451e-08..4.6566e-08, sum_peak=0.1334..0.14438, sequence_trial_up=0.00010653, sequence_trial_down=0.00084185, sequence_last_up=3.1451e-08, sequence_last_down=1.5139e-07, sequence_sum_peak=0.14438, settle_up_ns=21.426, settle_down_ns=36.541, settle_ns=36.541, residue_up_lsb=0.03409, residue_down_lsb=0.072926, residue_lsb=0.072926, strobe_residue_lsb=0.080507, sequence_settle_ns=41.367, sequence_residue_lsb=0.26939, sum_excursion_mv=144.38
comparator_decision fs_cold_high_supply_high_resistors: first=3.0938e-07..1.98, second=-7.5142e-06..1.98, delay_first=4.3607e-10..4.4518e-10, delay_second=4.565e-10..5.7284e-10, first_level_lsb=-0.54712..-0.54712, second_level_lsb=1.3233..1.3233, level_down=-64.552, overdrive_down_lsb=0.55191, level_up=63.286, overdrive_up_lsb=-0.28601, decision_errors=0, t_decision_ns=0.57284
switch_resistance fs_cold_high_supply_high_resistors: s1_ron_min_ohm=69.326, s1_ron_max_ohm=73.532, s2_ron_min_ohm=69.721, s2_ron_max_ohm=73.948, ron_max_ohm=73.948
row dac_inl, met on the schematic: 0.271046 LSB (at most 1) at fs_cold_high_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.271046 LSB (at most 0.5) at fs_cold_high_supply_high_resistors
row dac_settling, met on the schematic: 36.5411 ns (at most 45) at fs_cold_high_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 74.2713 deg (at least 55) at fs_cold_high_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 63.8937 deg (at least 55) at fs_cold_high_supply_high_resistors
row autozero_phase_margin, met on the schematic: 80.5824 deg (at least 55) at fs_cold_high_supply_high_resistors
row bias_startup, met on the schematic: 6.02574 us (at most 10) at fs_cold_high_supply_high_resistors
row dac_psrr, met on the schematic: 38.2747 dB (at least 30) at fs_cold_high_supply_high_resistors
row dac_saturation_margin, met on the schematic: 72.2264 mV (at least 15) at fs_cold_high_supply_high_resistors
row dac_gain_error, met on the schematic: 0.0914958 LSB (at most 0.127) at fs_cold_high_supply_high_resistors
row dac_step_residue, met on the schematic: 0.0729256 LSB (at most 0.1) at fs_cold_high_supply_high_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 36.5411 ns (at most 45) at fs_cold_high_supply_high_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 8.77602 dB (at least 10) at fs_cold_high_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_cold_high_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.57284 ns (at most 12) at fs_cold_high_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 73.9476 Ohm (at most 13000) at fs_cold_high_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_cold_high_supply_high_resistors/spec
```

## fs_hot_high_supply_low_resistors

signoff sim exited with 1.

```
dac_linearity fs_hot_high_supply_low_resistors: sat_margin_p_source_mv=90.493, sat_margin_p_cascode_mv=152.46, sat_margin_p_divider_mv=87.058, sat_margin_p_half_source_mv=117.22, sat_margin_p_half_cascode_mv=443.31, sat_margin_n_source_mv=130.85, sat_margin_n_cascode_mv=118.44, sat_margin_n_divider_mv=141.47, sat_margin_n_half_source_mv=133.21, sat_margin_n_half_cascode_mv=354.88, sat_margin_min_mv=87.058, dnl_max_lsb=0.099298, inl_max_lsb=0.25183, lsb_mv=3.1205, monotonic=1, gain_p_error_lsb=-0.034781, gain_n_error_lsb=-0.1373, gain_error_max_lsb=0.1373
dac_step fs_hot_high_supply_low_resistors: strobe_error=5.7886e-05..7.392e-05, trial_error=5.9156e-05..6.1951e-05, last_outside=3.0506e-08..4.5362e-08, sum_peak=0.19379..0.19775, sequence_trial_up=6.1951e-05, sequence_trial_down=0.0007684, sequence_last_up=3.0506e-08, sequence_last_down=1.5269e-07, sequence_sum_peak=0.19775, settle_up_ns=20.481, settle_down_ns=35.337, settle_ns=35.337, residue_up_lsb=0.019824, residue_down_lsb=0.01893, residue_lsb=0.019824, strobe_residue_lsb=0.023654, sequence_settle_ns=42.661, sequence_residue_lsb=0.24589, sum_excursion_mv=197.75
iv_loop fs_hot_high_supply_low_resistors: ugf_hz=7.548e+07..1.2978e+08, phase_c=-126.24..-112.03, return_word=-6.4554..-3.4385, pm_deg=53.763, ugf_mhz=75.48, gm_db=6.893, return_min_db=-6.4554
bias_loop fs_hot_high_supply_low_resistors: feedback_error_mv=-0.075349, ugf_hz=1.4149e+06, phase_at_ugf=-104.48, pm_deg=75.522, ugf_mhz=1.4149, loop_gain_db=69.591
autozero_loop fs_hot_high_supply_low_resistors: ugf_track=1.4925e+07, phase_track=-97.564, ugf_reset=1.4845e+07, phase_reset=-101.95, pm_deg=78.048, ugf_mhz=14.845
bias_startup fs_hot_high_supply_low_resistors: startup_source_p_us=4.154, source_p_ua=127.53, startup_reference_us=4.186, startup_source_n_us=5.196, source_n_ua=127.31, startup_us=5.196, feedback_v=0.89992
dac_psrr fs_hot_high_supply_low_resistors: iv_supply_ua=513.47, psrr_db=39.286
dac_step fs_hot_high_supply_low_resistors vdd=1.98: strobe_error=5.7886e-05..7.392e-05, trial_error=5.9156e-05..6.1951e-05, last_outside=3.0506e-08..4.5362e-08, sum_peak=0.19379..0.19775, sequence_trial_up=6.1951e-05, sequence_trial_down=0.0007684, sequence_last_up=3.0506e-08, sequence_last_down=1.5269e-07, sequence_sum_peak=0.19775, settle_up_ns=20.481, settle_down_ns=35.337, settle_ns=35.337, residue_up_lsb=0.019824, residue_down_lsb=0.01893, residue_lsb=0.019824, strobe_residue_lsb=0.023654, sequence_settle_ns=42.661, sequence_residue_lsb=0.24589, sum_excursion_mv=197.75
comparator_decision fs_hot_high_supply_low_resistors: first=1.2583e-08..1.98, second=-6.7715e-05..1.98, delay_first=4.5487e-10..4.7563e-10, delay_second=4.871e-10..6.2197e-10, first_level_lsb=-0.53438..-0.53438, second_level_lsb=1.3496..1.3496, level_down=-64.532, overdrive_down_lsb=0.53231, level_up=63.307, overdrive_up_lsb=-0.30692, decision_errors=0, t_decision_ns=0.62197
switch_resistance fs_hot_high_supply_low_resistors: s1_ron_min_ohm=94.077, s1_ron_max_ohm=100.49, s2_ron_min_ohm=95.002, s2_ron_max_ohm=101.36, ron_max_ohm=101.36
row dac_inl, met on the schematic: 0.251825 LSB (at most 1) at fs_hot_high_supply_low_resistors
row dac_inl_stretch, met on the schematic: 0.251825 LSB (at most 0.5) at fs_hot_high_supply_low_resistors
row dac_settling, met on the schematic: 35.3365 ns (at most 45) at fs_hot_high_supply_low_resistors
row iv_amp_phase_margin, missed on the schematic: 53.7627 deg (at least 55) at fs_hot_high_supply_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.5217 deg (at least 55) at fs_hot_high_supply_low_resistors
row autozero_phase_margin, met on the schematic: 78.0483 deg (at least 55) at fs_hot_high_supply_low_resistors
row bias_startup, met on the schematic: 5.19598 us (at most 10) at fs_hot_high_supply_low_resistors
row dac_psrr, met on the schematic: 39.2862 dB (at least 30) at fs_hot_high_supply_low_resistors
row dac_saturation_margin, met on the schematic: 87.0582 mV (at least 15) at fs_hot_high_supply_low_resistors
row dac_gain_error, missed on the schematic: 0.137298 LSB (at most 0.127) at fs_hot_high_supply_low_resistors
row dac_step_residue, met on the schematic: 0.0198243 LSB (at most 0.1) at fs_hot_high_supply_low_resistors
row dac_settling_slow_hot_high_supply, met on the schematic: 35.3365 ns (at most 45) at fs_hot_high_supply_low_resistors vdd=1.98
row iv_gain_margin, missed on the schematic: 6.893 dB (at least 10) at fs_hot_high_supply_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_hot_high_supply_low_resistors
row comparator_decision_time, met on the schematic: 0.621972 ns (at most 12) at fs_hot_high_supply_low_resistors
row sampling_switch_resistance, met on the schematic: 101.364 Ohm (at most 13000) at fs_hot_high_supply_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_hot_high_supply_low_resistors/spec
```

## fs_hot_high_supply_high_resistors

signoff sim exited with 1.

```
dac_linearity fs_hot_high_supply_high_resistors: sat_margin_p_source_mv=85.221, sat_margin_p_cascode_mv=188.24, sat_margin_p_divider_mv=103.93, sat_margin_p_half_source_mv=111.96, sat_margin_p_half_cascode_mv=476.1, sat_margin_n_source_mv=111.33, sat_margin_n_cascode_mv=124.65, sat_margin_n_divider_mv=212.72, sat_margin_n_half_source_mv=114.72, sat_margin_n_half_cascode_mv=422.84, sat_margin_min_mv=85.221, dnl_max_lsb=0.10208, inl_max_lsb=0.26175, lsb_mv=3.1208, monotonic=1, gain_p_error_lsb=-0.025043, gain_n_error_lsb=-0.10808, gain_error_max_lsb=0.10808
dac_step fs_hot_high_supply_high_resistors: strobe_error=0.00013059..0.00013566, trial_error=9.4969e-05..0.00010546, last_outside=3.9774e-08..5.5741e-08, sum_peak=0.15576..0.16096, sequence_trial_up=0.00010546, sequence_trial_down=0.00079751, sequence_last_up=3.9774e-08, sequence_last_down=1.6109e-07, sequence_sum_peak=0.16096, settle_up_ns=29.749, settle_down_ns=45.716, settle_ns=45.716, residue_up_lsb=0.033747, residue_down_lsb=0.03039, residue_lsb=0.033747, strobe_residue_lsb=0.04341, sequence_settle_ns=51.062, sequence_residue_lsb=0.2552, sum_excursion_mv=160.96
iv_loop fs_hot_high_supply_high_resistors: ugf_hz=4.9856e+07..7.17e+07, phase_c=-112.02..-102.01, return_word=-4.1506..-2.3313, pm_deg=67.984, ugf_mhz=49.856, gm_db=10.53, return_min_db=-4.1506
bias_loop fs_hot_high_supply_high_resistors: feedback_error_mv=0.029863, ugf_hz=1.5192e+06, phase_at_ugf=-109.51, pm_deg=70.487, ugf_mhz=1.5192, loop_gain_db=70.52
autozero_loop fs_hot_high_supply_high_resistors: ugf_track=1.215e+07, phase_track=-94.925, ugf_reset=1.2078e+07, phase_reset=-99.551, pm_deg=80.449, ugf_mhz=12.078
bias_startup fs_hot_high_supply_high_resistors: startup_source_p_us=4.0624, source_p_ua=127.54, startup_reference_us=4.2984, startup_source_n_us=5.7484, source_n_ua=127.34, startup_us=5.7484, feedback_v=0.90003
dac_psrr fs_hot_high_supply_high_resistors: iv_supply_ua=513.51, psrr_db=38.498
dac_step fs_hot_high_supply_high_resistors vdd=1.98: strobe_error=0.00013059..0.00013566, trial_error=9.4969e-05..0.00010546, last_outside=3.9774e-08..5.5741e-08, sum_peak=0.15576..0.16096, sequence_trial_up=0.00010546, sequence_trial_down=0.00079751, sequence_last_up=3.9774e-08, sequence_last_down=1.6109e-07, sequence_sum_peak=0.16096, settle_up_ns=29.749, settle_down_ns=45.716, settle_ns=45.716, residue_up_lsb=0.033747, residue_down_lsb=0.03039, residue_lsb=0.033747, strobe_residue_lsb=0.04341, sequence_settle_ns=51.062, sequence_residue_lsb=0.2552, sum_excursion_mv=160.96
comparator_decision fs_hot_high_supply_high_resistors: first=1.2587e-08..1.98, second=-6.718e-05..1.98, delay_first=4.5488e-10..4.7357e-10, delay_second=4.8746e-10..7.6881e-10, first_level_lsb=-0.53599..-0.53599, second_level_lsb=1.3437..1.3437, level_down=-64.546, overdrive_down_lsb=0.5464, level_up=63.31, overdrive_up_lsb=-0.30956, decision_errors=0, t_decision_ns=0.76881
switch_resistance fs_hot_high_supply_high_resistors: s1_ron_min_ohm=91.656, s1_ron_max_ohm=98.159, s2_ron_min_ohm=92.305, s2_ron_max_ohm=98.789, ron_max_ohm=98.789
row dac_inl, met on the schematic: 0.261749 LSB (at most 1) at fs_hot_high_supply_high_resistors
row dac_inl_stretch, met on the schematic: 0.261749 LSB (at most 0.5) at fs_hot_high_supply_high_resistors
row dac_settling, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_high_supply_high_resistors
row iv_amp_phase_margin, met on the schematic: 67.9839 deg (at least 55) at fs_hot_high_supply_high_resistors
row bias_amp_phase_margin, met on the schematic: 70.4867 deg (at least 55) at fs_hot_high_supply_high_resistors
row autozero_phase_margin, met on the schematic: 80.4486 deg (at least 55) at fs_hot_high_supply_high_resistors
row bias_startup, met on the schematic: 5.74842 us (at most 10) at fs_hot_high_supply_high_resistors
row dac_psrr, met on the schematic: 38.4978 dB (at least 30) at fs_hot_high_supply_high_resistors
row dac_saturation_margin, met on the schematic: 85.2205 mV (at least 15) at fs_hot_high_supply_high_resistors
row dac_gain_error, met on the schematic: 0.108077 LSB (at most 0.127) at fs_hot_high_supply_high_resistors
row dac_step_residue, met on the schematic: 0.0337469 LSB (at most 0.1) at fs_hot_high_supply_high_resistors
row dac_settling_slow_hot_high_supply, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_high_supply_high_resistors vdd=1.98
row iv_gain_margin, met on the schematic: 10.5301 dB (at least 10) at fs_hot_high_supply_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fs_hot_high_supply_high_resistors
row comparator_decision_time, met on the schematic: 0.768809 ns (at most 12) at fs_hot_high_supply_high_resistors
row sampling_switch_resistance, met on the schematic: 98.7891 Ohm (at most 13000) at fs_hot_high_supply_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fs_hot_high_supply_high_resistors/spec
```

## slow_cold

```
switch_resistance slow_cold: s1_ron_min_ohm=96.007, s1_ron_max_ohm=101.03, s2_ron_min_ohm=96.944, s2_ron_max_ohm=101.98, ron_max_ohm=101.98
row sampling_switch_resistance, met on the schematic: 101.985 Ohm (at most 13000) at slow_cold
Not a sign-off. Schematic of sample_hold; runs in build/crossings/slow_cold/spec
```

## slow_hot

```
switch_resistance slow_hot: s1_ron_min_ohm=123.63, s1_ron_max_ohm=130.67, s2_ron_min_ohm=124.68, s2_ron_max_ohm=131.76, ron_max_ohm=131.76
row sampling_switch_resistance, met on the schematic: 131.756 Ohm (at most 13000) at slow_hot
Not a sign-off. Schematic of sample_hold; runs in build/crossings/slow_hot/spec
```

## fast_hot

```
switch_resistance fast_hot: s1_ron_min_ohm=103.83, s1_ron_max_ohm=111.42, s2_ron_min_ohm=105.89, s2_ron_max_ohm=113.39, ron_max_ohm=113.39
row sampling_switch_resistance, met on the schematic: 113.386 Ohm (at most 13000) at fast_hot
Not a sign-off. Schematic of sample_hold; runs in build/crossings/fast_hot/spec
```

## Misses

- slow_cold_high_supply: row iv_gain_margin, missed on the schematic: 7.40642 dB (at least 10) at slow_cold_high_supply
- slow_hot_high_supply: row dac_settling, missed on the schematic: 45.327 ns (at most 45) at slow_hot_high_supply
- slow_hot_high_supply: row dac_settling_slow_hot_high_supply, missed on the schematic: 45.327 ns (at most 45) at slow_hot_high_supply vdd=1.98
- slow_hot_high_supply: row iv_gain_margin, missed on the schematic: 7.28464 dB (at least 10) at slow_hot_high_supply
- slow_hot_high_supply: row comparator_decision, missed on the schematic: 1 (at most 0) at slow_hot_high_supply
- slow_hot_high_supply: row comparator_decision_time, missed on the schematic: 16.4172 ns (at most 12) at slow_hot_high_supply
- typical_cold_low_supply: row iv_gain_margin, missed on the schematic: 6.33799 dB (at least 10) at typical_cold_low_supply
- typical_cold_high_supply: row iv_gain_margin, missed on the schematic: 7.37519 dB (at least 10) at typical_cold_high_supply
- typical_hot_low_supply: row iv_gain_margin, missed on the schematic: 5.58848 dB (at least 10) at typical_hot_low_supply
- typical_hot_high_supply: row iv_gain_margin, missed on the schematic: 6.17355 dB (at least 10) at typical_hot_high_supply
- fast_high_resistors: row iv_gain_margin, missed on the schematic: 8.57708 dB (at least 10) at fast_high_resistors
- slow_low_resistors: row iv_gain_margin, missed on the schematic: 3.33562 dB (at least 10) at slow_low_resistors
- sf_cold_low_supply_low_resistors: row dac_gain_error, missed on the schematic: 0.352097 LSB (at most 0.127) at sf_cold_low_supply_low_resistors
- sf_cold_low_supply_high_resistors: row dac_gain_error, missed on the schematic: 0.129991 LSB (at most 0.127) at sf_cold_low_supply_high_resistors
- sf_hot_low_supply_low_resistors: row iv_gain_margin, missed on the schematic: 5.58227 dB (at least 10) at sf_hot_low_supply_low_resistors
- sf_hot_low_supply_high_resistors: row dac_settling_slow_hot_high_supply, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_low_supply_high_resistors vdd=1.98
- sf_hot_low_supply_high_resistors: row iv_gain_margin, missed on the schematic: 8.9099 dB (at least 10) at sf_hot_low_supply_high_resistors
- sf_cold_high_supply_low_resistors: row dac_gain_error, missed on the schematic: 0.167819 LSB (at most 0.127) at sf_cold_high_supply_low_resistors
- sf_cold_high_supply_low_resistors: row iv_gain_margin, missed on the schematic: 9.65214 dB (at least 10) at sf_cold_high_supply_low_resistors
- sf_cold_high_supply_high_resistors: row dac_gain_error, missed on the schematic: 0.132911 LSB (at most 0.127) at sf_cold_high_supply_high_resistors
- sf_hot_high_supply_low_resistors: row iv_gain_margin, missed on the schematic: 5.22874 dB (at least 10) at sf_hot_high_supply_low_resistors
- sf_hot_high_supply_high_resistors: row dac_settling, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_high_supply_high_resistors
- sf_hot_high_supply_high_resistors: row dac_settling_slow_hot_high_supply, missed on the schematic: 45.2375 ns (at most 45) at sf_hot_high_supply_high_resistors vdd=1.98
- sf_hot_high_supply_high_resistors: row iv_gain_margin, missed on the schematic: 7.96862 dB (at least 10) at sf_hot_high_supply_high_resistors
- fs_cold_low_supply_low_resistors: row iv_gain_margin, missed on the schematic: 3.35112 dB (at least 10) at fs_cold_low_supply_low_resistors
- fs_cold_low_supply_high_resistors: row dac_step_residue, missed on the schematic: 0.141711 LSB (at most 0.1) at fs_cold_low_supply_high_resistors
- fs_cold_low_supply_high_resistors: row iv_gain_margin, missed on the schematic: 6.45183 dB (at least 10) at fs_cold_low_supply_high_resistors
- fs_hot_low_supply_low_resistors: row iv_amp_phase_margin, missed on the schematic: 49.7427 deg (at least 55) at fs_hot_low_supply_low_resistors
- fs_hot_low_supply_low_resistors: row iv_gain_margin, missed on the schematic: 5.47471 dB (at least 10) at fs_hot_low_supply_low_resistors
- fs_hot_low_supply_high_resistors: row dac_step_residue, missed on the schematic: 0.129589 LSB (at most 0.1) at fs_hot_low_supply_high_resistors
- fs_hot_low_supply_high_resistors: row dac_settling_slow_hot_high_supply, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_low_supply_high_resistors vdd=1.98
- fs_hot_low_supply_high_resistors: row iv_gain_margin, missed on the schematic: 8.72068 dB (at least 10) at fs_hot_low_supply_high_resistors
- fs_cold_high_supply_low_resistors: row iv_gain_margin, missed on the schematic: 5.52227 dB (at least 10) at fs_cold_high_supply_low_resistors
- fs_cold_high_supply_high_resistors: row iv_gain_margin, missed on the schematic: 8.77602 dB (at least 10) at fs_cold_high_supply_high_resistors
- fs_hot_high_supply_low_resistors: row iv_amp_phase_margin, missed on the schematic: 53.7627 deg (at least 55) at fs_hot_high_supply_low_resistors
- fs_hot_high_supply_low_resistors: row dac_gain_error, missed on the schematic: 0.137298 LSB (at most 0.127) at fs_hot_high_supply_low_resistors
- fs_hot_high_supply_low_resistors: row iv_gain_margin, missed on the schematic: 6.893 dB (at least 10) at fs_hot_high_supply_low_resistors
- fs_hot_high_supply_high_resistors: row dac_settling, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_high_supply_high_resistors
- fs_hot_high_supply_high_resistors: row dac_settling_slow_hot_high_supply, missed on the schematic: 45.7157 ns (at most 45) at fs_hot_high_supply_high_resistors vdd=1.98

## Runs without figures

None.
