# Crossings of the ranges

Written by `make crossings` (measure/crossings.py), which runs each block's shortest benches with `signoff sim` at the crossings of the specification's ranges that the five locked corners leave out (verif/crossings.toml), and the sampling switches' on-resistance bench at slow_cold, slow_hot and fast_hot. Every line below each case is signoff's own output for that run, misses included. The netlists are those that signoff/skasegadc.toml names (schematic or extracted, as each line says). Started 2026-12-25 11:15 UTC.

| Case | Process, supply, temperature, passives | Benches |
|---|---|---|
| slow_cold_high_supply | ss, 1.98 V, -20 C, low resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_cold_low_supply | tt, 1.62 V, -20 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_cold_high_supply | tt, 1.98 V, -20 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_hot_low_supply | tt, 1.62 V, 85 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| typical_hot_high_supply | tt, 1.98 V, 85 C | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| fast_high_resistors | ff, 1.98 V, -20 C, high resistors and high capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| slow_low_resistors | ss, 1.62 V, 85 C, low resistors and low capacitors | bias_loop, bias_startup, dac_psrr, dac_linearity, iv_loop, dac_step, autozero_loop, comparator_decision, switch_resistance |
| slow_cold | a locked corner | switch_resistance |
| slow_hot | a locked corner | switch_resistance |
| fast_hot | a locked corner | switch_resistance |

## slow_cold_high_supply

```
dac_linearity slow_cold_high_supply: sat_margin_p_source_mv=60.23, sat_margin_p_cascode_mv=99.995, sat_margin_p_divider_mv=78.453, sat_margin_p_half_source_mv=74.565, sat_margin_p_half_cascode_mv=299.89, sat_margin_n_source_mv=135.96, sat_margin_n_cascode_mv=128.94, sat_margin_n_divider_mv=258.48, sat_margin_n_half_source_mv=126, sat_margin_n_half_cascode_mv=454.87, sat_margin_min_mv=60.23, dnl_max_lsb=0.098625, inl_max_lsb=0.26818, lsb_mv=3.1206, monotonic=1, gain_p_error_lsb=-0.04027, gain_n_error_lsb=-0.11178, gain_error_max_lsb=0.11178
dac_step slow_cold_high_supply: out_high=1.2979, out_low=0.50289, last_up=2.6018e-08, last_down=1.3972e-07, sum_excursion=0.15843, settle_up_ns=15.993, settle_down_ns=29.698, settle_ns=29.698, sum_excursion_mv=158.43
iv_loop slow_cold_high_supply: ugf_hz=7.4802e+07..9.3745e+07, phase_c=-105.1..-99.009, tmag180=-13.326..-8.0426, pm_deg=74.897, ugf_mhz=74.802, gm_db=8.0426
bias_loop slow_cold_high_supply: feedback_error_mv=-0.077752, ugf_hz=2.0231e+06, phase_at_ugf=-110.73, pm_deg=69.272, ugf_mhz=2.0231, loop_gain_db=71.235
autozero_loop slow_cold_high_supply: ugf_track=1.5559e+07, phase_track=-87.898, ugf_reset=1.5265e+07, phase_reset=-93.7, pm_deg=86.3, ugf_mhz=15.265
bias_startup slow_cold_high_supply: startup_source_p_us=4.3883, source_p_ua=127.5, startup_reference_us=4.4887, startup_source_n_us=8.5487, source_n_ua=127.28, startup_us=8.5487, feedback_v=0.89992
dac_psrr slow_cold_high_supply: iv_supply_ua=409.87, psrr_db=35.583
comparator_decision slow_cold_high_supply: first=1.9801, second=-3.9037e-05, delay_first=4.4753e-10, delay_second=5.6948e-10, level_first=-0.0016739, level_second=0.0041031, first_level_lsb=-0.53565, second_level_lsb=1.313, decision_errors=0, t_decision_ns=0.56948
switch_resistance slow_cold_high_supply: s1_ron_min_ohm=75.161, s1_ron_max_ohm=78.838, s2_ron_min_ohm=75.614, s2_ron_max_ohm=80.054, ron_max_ohm=80.054
row dac_inl, met on the schematic: 0.268177 LSB (at most 1) at slow_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.268177 LSB (at most 0.5) at slow_cold_high_supply
row dac_settling, met on the schematic: 29.6981 ns (at most 45) at slow_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 74.8975 deg (at least 55) at slow_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 69.2721 deg (at least 55) at slow_cold_high_supply
row autozero_phase_margin, met on the schematic: 86.2998 deg (at least 55) at slow_cold_high_supply
row bias_startup, met on the schematic: 8.54871 us (at most 10) at slow_cold_high_supply
row dac_psrr, met on the schematic: 35.5828 dB (at least 30) at slow_cold_high_supply
row dac_saturation_margin, met on the schematic: 60.2297 mV (at least 15) at slow_cold_high_supply
row dac_gain_error, met on the schematic: 0.11178 LSB (at most 0.127) at slow_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at slow_cold_high_supply
row comparator_decision_time, met on the schematic: 0.569476 ns (at most 12) at slow_cold_high_supply
row sampling_switch_resistance, met on the schematic: 80.0541 Ohm (at most 13000) at slow_cold_high_supply
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/slow_cold_high_supply/spec
```

## typical_cold_low_supply

```
dac_linearity typical_cold_low_supply: sat_margin_p_source_mv=62.605, sat_margin_p_cascode_mv=164.95, sat_margin_p_divider_mv=88.788, sat_margin_p_half_source_mv=79.847, sat_margin_p_half_cascode_mv=394.53, sat_margin_n_source_mv=114.46, sat_margin_n_cascode_mv=132.13, sat_margin_n_divider_mv=242.25, sat_margin_n_half_source_mv=113.4, sat_margin_n_half_cascode_mv=481.06, sat_margin_min_mv=62.605, dnl_max_lsb=0.081973, inl_max_lsb=0.098022, lsb_mv=3.1235, monotonic=1, gain_p_error_lsb=-0.042541, gain_n_error_lsb=-0.036321, gain_error_max_lsb=0.042541
dac_step typical_cold_low_supply: out_high=1.2983, out_low=0.50282, last_up=2.8478e-08, last_down=1.2783e-07, sum_excursion=0.15443, settle_up_ns=18.453, settle_down_ns=17.804, settle_ns=18.453, sum_excursion_mv=154.43
iv_loop typical_cold_low_supply: ugf_hz=6.7612e+07..9.2109e+07, phase_c=-107.56..-101.32, tmag180=-12.176..-7.3062, pm_deg=72.44, ugf_mhz=67.612, gm_db=7.3062
bias_loop typical_cold_low_supply: feedback_error_mv=-0.11, ugf_hz=2.0513e+06, phase_at_ugf=-115.45, pm_deg=64.551, ugf_mhz=2.0513, loop_gain_db=51.68
autozero_loop typical_cold_low_supply: ugf_track=1.5346e+07, phase_track=-96.745, ugf_reset=1.5083e+07, phase_reset=-101.52, pm_deg=78.485, ugf_mhz=15.083
bias_startup typical_cold_low_supply: startup_source_p_us=4.9533, source_p_ua=127.51, startup_reference_us=5.0233, startup_source_n_us=8.3401, source_n_ua=127.4, startup_us=8.3401, feedback_v=0.89989
dac_psrr typical_cold_low_supply: iv_supply_ua=366.47, psrr_db=32.894
comparator_decision typical_cold_low_supply: first=1.62, second=-1.0958e-06, delay_first=6.3356e-10, delay_second=7.5698e-10, level_first=-0.001689, level_second=0.0044378, first_level_lsb=-0.54048, second_level_lsb=1.4201, decision_errors=0, t_decision_ns=0.75697
switch_resistance typical_cold_low_supply: s1_ron_min_ohm=82.429, s1_ron_max_ohm=86.508, s2_ron_min_ohm=83.296, s2_ron_max_ohm=87.415, ron_max_ohm=87.415
row dac_inl, met on the schematic: 0.0980219 LSB (at most 1) at typical_cold_low_supply
row dac_inl_stretch, met on the schematic: 0.0980219 LSB (at most 0.5) at typical_cold_low_supply
row dac_settling, met on the schematic: 18.4532 ns (at most 45) at typical_cold_low_supply
row iv_amp_phase_margin, met on the schematic: 72.4396 deg (at least 55) at typical_cold_low_supply
row bias_amp_phase_margin, met on the schematic: 64.551 deg (at least 55) at typical_cold_low_supply
row autozero_phase_margin, met on the schematic: 78.4849 deg (at least 55) at typical_cold_low_supply
row bias_startup, met on the schematic: 8.34011 us (at most 10) at typical_cold_low_supply
row dac_psrr, met on the schematic: 32.8941 dB (at least 30) at typical_cold_low_supply
row dac_saturation_margin, met on the schematic: 62.6055 mV (at least 15) at typical_cold_low_supply
row dac_gain_error, met on the schematic: 0.0425407 LSB (at most 0.127) at typical_cold_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_low_supply
row comparator_decision_time, met on the schematic: 0.756975 ns (at most 12) at typical_cold_low_supply
row sampling_switch_resistance, met on the schematic: 87.4152 Ohm (at most 13000) at typical_cold_low_supply
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/typical_cold_low_supply/spec
```

## typical_cold_high_supply

```
dac_linearity typical_cold_high_supply: sat_margin_p_source_mv=63.897, sat_margin_p_cascode_mv=166.05, sat_margin_p_divider_mv=102.72, sat_margin_p_half_source_mv=81.154, sat_margin_p_half_cascode_mv=408.47, sat_margin_n_source_mv=115.31, sat_margin_n_cascode_mv=134.93, sat_margin_n_divider_mv=303.88, sat_margin_n_half_source_mv=114.19, sat_margin_n_half_cascode_mv=489.38, sat_margin_min_mv=63.897, dnl_max_lsb=0.11829, inl_max_lsb=0.32443, lsb_mv=3.1207, monotonic=1, gain_p_error_lsb=-0.027614, gain_n_error_lsb=-0.10028, gain_error_max_lsb=0.10028
dac_step typical_cold_high_supply: out_high=1.2981, out_low=0.50302, last_up=2.9005e-08, last_down=1.4186e-07, sum_excursion=0.14276, settle_up_ns=18.98, settle_down_ns=31.835, settle_ns=31.835, sum_excursion_mv=142.76
iv_loop typical_cold_high_supply: ugf_hz=6.947e+07..9.2611e+07, phase_c=-106.41..-100.4, tmag180=-12.706..-7.9696, pm_deg=73.589, ugf_mhz=69.47, gm_db=7.9696
bias_loop typical_cold_high_supply: feedback_error_mv=-0.029635, ugf_hz=2.1332e+06, phase_at_ugf=-114.37, pm_deg=65.626, ugf_mhz=2.1332, loop_gain_db=71.742
autozero_loop typical_cold_high_supply: ugf_track=1.7276e+07, phase_track=-91.986, ugf_reset=1.7085e+07, phase_reset=-97.762, pm_deg=82.238, ugf_mhz=17.085
bias_startup typical_cold_high_supply: startup_source_p_us=4.2811, source_p_ua=127.52, startup_reference_us=4.3711, startup_source_n_us=8.5926, source_n_ua=127.33, startup_us=8.5926, feedback_v=0.89997
dac_psrr typical_cold_high_supply: iv_supply_ua=435.6, psrr_db=35.764
comparator_decision typical_cold_high_supply: first=1.98, second=-9.6072e-07, delay_first=3.7598e-10, delay_second=4.887e-10, level_first=-0.0016883, level_second=0.0041794, first_level_lsb=-0.54025, second_level_lsb=1.3374, decision_errors=0, t_decision_ns=0.4887
switch_resistance typical_cold_high_supply: s1_ron_min_ohm=68.327, s1_ron_max_ohm=71.762, s2_ron_min_ohm=68.597, s2_ron_max_ohm=72.077, ron_max_ohm=72.077
row dac_inl, met on the schematic: 0.324425 LSB (at most 1) at typical_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.324425 LSB (at most 0.5) at typical_cold_high_supply
row dac_settling, met on the schematic: 31.8355 ns (at most 45) at typical_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 73.5887 deg (at least 55) at typical_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 65.6256 deg (at least 55) at typical_cold_high_supply
row autozero_phase_margin, met on the schematic: 82.2382 deg (at least 55) at typical_cold_high_supply
row bias_startup, met on the schematic: 8.5926 us (at most 10) at typical_cold_high_supply
row dac_psrr, met on the schematic: 35.7645 dB (at least 30) at typical_cold_high_supply
row dac_saturation_margin, met on the schematic: 63.8973 mV (at least 15) at typical_cold_high_supply
row dac_gain_error, met on the schematic: 0.100276 LSB (at most 0.127) at typical_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_high_supply
row comparator_decision_time, met on the schematic: 0.488696 ns (at most 12) at typical_cold_high_supply
row sampling_switch_resistance, met on the schematic: 72.0767 Ohm (at most 13000) at typical_cold_high_supply
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/typical_cold_high_supply/spec
```

## typical_hot_low_supply

```
dac_linearity typical_hot_low_supply: sat_margin_p_source_mv=73.715, sat_margin_p_cascode_mv=101.95, sat_margin_p_divider_mv=69.347, sat_margin_p_half_source_mv=97.987, sat_margin_p_half_cascode_mv=339.9, sat_margin_n_source_mv=118.57, sat_margin_n_cascode_mv=114.99, sat_margin_n_divider_mv=158.19, sat_margin_n_half_source_mv=124.69, sat_margin_n_half_cascode_mv=379.06, sat_margin_min_mv=69.347, dnl_max_lsb=0.071715, inl_max_lsb=0.10768, lsb_mv=3.1235, monotonic=1, gain_p_error_lsb=-0.030877, gain_n_error_lsb=-0.040757, gain_error_max_lsb=0.040757
dac_step typical_hot_low_supply: out_high=1.2984, out_low=0.5033, last_up=3.1185e-08, last_down=1.4588e-07, sum_excursion=0.20248, settle_up_ns=21.16, settle_down_ns=35.857, settle_ns=35.857, sum_excursion_mv=202.48
iv_loop typical_hot_low_supply: ugf_hz=5.9842e+07..8.3649e+07, phase_c=-110.27..-103.55, tmag180=-10.121..-6.4505, pm_deg=69.731, ugf_mhz=59.842, gm_db=6.4505
bias_loop typical_hot_low_supply: feedback_error_mv=-0.023693, ugf_hz=1.4702e+06, phase_at_ugf=-107.89, pm_deg=72.111, ugf_mhz=1.4702, loop_gain_db=64.251
autozero_loop typical_hot_low_supply: ugf_track=1.2886e+07, phase_track=-96.046, ugf_reset=1.2751e+07, phase_reset=-100.27, pm_deg=79.734, ugf_mhz=12.751
bias_startup typical_hot_low_supply: startup_source_p_us=4.4819, source_p_ua=127.52, startup_reference_us=4.7934, startup_source_n_us=9.3434, source_n_ua=127.42, startup_us=9.3434, feedback_v=0.89998
dac_psrr typical_hot_low_supply: iv_supply_ua=409.62, psrr_db=34.831
comparator_decision typical_hot_low_supply: first=1.62, second=6.3568e-06, delay_first=5.9452e-10, delay_second=7.4107e-10, level_first=-0.0016595, level_second=0.0044469, first_level_lsb=-0.53104, second_level_lsb=1.423, decision_errors=0, t_decision_ns=0.74107
switch_resistance typical_hot_low_supply: s1_ron_min_ohm=110.25, s1_ron_max_ohm=116.77, s2_ron_min_ohm=111.12, s2_ron_max_ohm=117.69, ron_max_ohm=117.69
row dac_inl, met on the schematic: 0.107675 LSB (at most 1) at typical_hot_low_supply
row dac_inl_stretch, met on the schematic: 0.107675 LSB (at most 0.5) at typical_hot_low_supply
row dac_settling, met on the schematic: 35.8567 ns (at most 45) at typical_hot_low_supply
row iv_amp_phase_margin, met on the schematic: 69.7307 deg (at least 55) at typical_hot_low_supply
row bias_amp_phase_margin, met on the schematic: 72.1105 deg (at least 55) at typical_hot_low_supply
row autozero_phase_margin, met on the schematic: 79.734 deg (at least 55) at typical_hot_low_supply
row bias_startup, met on the schematic: 9.34338 us (at most 10) at typical_hot_low_supply
row dac_psrr, met on the schematic: 34.8314 dB (at least 30) at typical_hot_low_supply
row dac_saturation_margin, met on the schematic: 69.3465 mV (at least 15) at typical_hot_low_supply
row dac_gain_error, met on the schematic: 0.0407568 LSB (at most 0.127) at typical_hot_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_low_supply
row comparator_decision_time, met on the schematic: 0.741069 ns (at most 12) at typical_hot_low_supply
row sampling_switch_resistance, met on the schematic: 117.692 Ohm (at most 13000) at typical_hot_low_supply
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/typical_hot_low_supply/spec
```

## typical_hot_high_supply

signoff sim exited with 1.

```
dac_linearity typical_hot_high_supply: sat_margin_p_source_mv=75.909, sat_margin_p_cascode_mv=103.35, sat_margin_p_divider_mv=85.19, sat_margin_p_half_source_mv=99.224, sat_margin_p_half_cascode_mv=356.08, sat_margin_n_source_mv=119.75, sat_margin_n_cascode_mv=119.45, sat_margin_n_divider_mv=191.29, sat_margin_n_half_source_mv=125.93, sat_margin_n_half_cascode_mv=380.84, sat_margin_min_mv=75.909, dnl_max_lsb=0.11194, inl_max_lsb=0.30576, lsb_mv=3.121, monotonic=1, gain_p_error_lsb=-0.022317, gain_n_error_lsb=-0.10128, gain_error_max_lsb=0.10128
dac_step typical_hot_high_supply: out_high=1.2983, out_low=0.50375, last_up=2.6402e-08, last_down=1.5034e-07, sum_excursion=0.15845, settle_up_ns=16.377, settle_down_ns=40.319, settle_ns=40.319, sum_excursion_mv=158.45
iv_loop typical_hot_high_supply: ugf_hz=6.1146e+07..8.436e+07, phase_c=-108.94..-102.65, tmag180=-10.478..-6.7326, pm_deg=71.056, ugf_mhz=61.146, gm_db=6.7326
bias_loop typical_hot_high_supply: feedback_error_mv=-0.014682, ugf_hz=1.4963e+06, phase_at_ugf=-107.72, pm_deg=72.279, ugf_mhz=1.4963, loop_gain_db=69.579
autozero_loop typical_hot_high_supply: ugf_track=1.372e+07, phase_track=-94.522, ugf_reset=1.3644e+07, phase_reset=-99.15, pm_deg=80.85, ugf_mhz=13.644
bias_startup typical_hot_high_supply: startup_source_p_us=4.2723, source_p_ua=127.52, startup_reference_us=4.3391, startup_source_n_us=10.389, source_n_ua=127.36, startup_us=10.389, feedback_v=0.89999
dac_psrr typical_hot_high_supply: iv_supply_ua=470.47, psrr_db=37.186
comparator_decision typical_hot_high_supply: first=1.98, second=-2.359e-05, delay_first=4.0272e-10, delay_second=5.7767e-10, level_first=-0.001659, level_second=0.0042412, first_level_lsb=-0.53089, second_level_lsb=1.3572, decision_errors=0, t_decision_ns=0.57767
switch_resistance typical_hot_high_supply: s1_ron_min_ohm=90.844, s1_ron_max_ohm=96.491, s2_ron_min_ohm=90.826, s2_ron_max_ohm=96.505, ron_max_ohm=96.505
row dac_inl, met on the schematic: 0.305763 LSB (at most 1) at typical_hot_high_supply
row dac_inl_stretch, met on the schematic: 0.305763 LSB (at most 0.5) at typical_hot_high_supply
row dac_settling, met on the schematic: 40.3194 ns (at most 45) at typical_hot_high_supply
row iv_amp_phase_margin, met on the schematic: 71.0564 deg (at least 55) at typical_hot_high_supply
row bias_amp_phase_margin, met on the schematic: 72.2788 deg (at least 55) at typical_hot_high_supply
row autozero_phase_margin, met on the schematic: 80.8496 deg (at least 55) at typical_hot_high_supply
row bias_startup, missed on the schematic: 10.3891 us (at most 10) at typical_hot_high_supply
row dac_psrr, met on the schematic: 37.1857 dB (at least 30) at typical_hot_high_supply
row dac_saturation_margin, met on the schematic: 75.909 mV (at least 15) at typical_hot_high_supply
row dac_gain_error, met on the schematic: 0.101279 LSB (at most 0.127) at typical_hot_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_high_supply
row comparator_decision_time, met on the schematic: 0.577667 ns (at most 12) at typical_hot_high_supply
row sampling_switch_resistance, met on the schematic: 96.5054 Ohm (at most 13000) at typical_hot_high_supply
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/typical_hot_high_supply/spec
```

## fast_high_resistors

```
dac_linearity fast_high_resistors: sat_margin_p_source_mv=67.656, sat_margin_p_cascode_mv=227.82, sat_margin_p_divider_mv=126.55, sat_margin_p_half_source_mv=88.109, sat_margin_p_half_cascode_mv=513.25, sat_margin_n_source_mv=99.26, sat_margin_n_cascode_mv=140.31, sat_margin_n_divider_mv=337.58, sat_margin_n_half_source_mv=106.3, sat_margin_n_half_cascode_mv=513.4, sat_margin_min_mv=67.656, dnl_max_lsb=0.14076, inl_max_lsb=0.38669, lsb_mv=3.1205, monotonic=1, gain_p_error_lsb=-0.021962, gain_n_error_lsb=-0.09946, gain_error_max_lsb=0.09946
dac_step fast_high_resistors: out_high=1.2983, out_low=0.50331, last_up=3.7258e-08, last_down=1.455e-07, sum_excursion=0.14232, settle_up_ns=27.233, settle_down_ns=35.479, settle_ns=35.479, sum_excursion_mv=142.32
iv_loop fast_high_resistors: ugf_hz=5.686e+07..7.479e+07, phase_c=-104.76..-99.085, tmag180=-13.628..-9.0418, pm_deg=75.239, ugf_mhz=56.86, gm_db=9.0418
bias_loop fast_high_resistors: feedback_error_mv=0.0086882, ugf_hz=2.2215e+06, phase_at_ugf=-117.63, pm_deg=62.373, ugf_mhz=2.2215, loop_gain_db=72.168
autozero_loop fast_high_resistors: ugf_track=1.5677e+07, phase_track=-92.253, ugf_reset=1.5546e+07, phase_reset=-98.227, pm_deg=81.773, ugf_mhz=15.546
bias_startup fast_high_resistors: startup_source_p_us=4.1779, source_p_ua=127.53, startup_reference_us=4.2872, startup_source_n_us=8.7572, source_n_ua=127.38, startup_us=8.7572, feedback_v=0.90001
dac_psrr fast_high_resistors: iv_supply_ua=466.25, psrr_db=35.661
comparator_decision fast_high_resistors: first=1.98, second=2.0116e-05, delay_first=3.2705e-10, delay_second=4.1484e-10, level_first=-0.0017017, level_second=0.0042618, first_level_lsb=-0.54454, second_level_lsb=1.3638, decision_errors=0, t_decision_ns=0.41484
switch_resistance fast_high_resistors: s1_ron_min_ohm=50.789, s1_ron_max_ohm=52.154, s2_ron_min_ohm=50.615, s2_ron_max_ohm=51.954, ron_max_ohm=52.154
row dac_inl, met on the schematic: 0.386687 LSB (at most 1) at fast_high_resistors
row dac_inl_stretch, met on the schematic: 0.386687 LSB (at most 0.5) at fast_high_resistors
row dac_settling, met on the schematic: 35.4786 ns (at most 45) at fast_high_resistors
row iv_amp_phase_margin, met on the schematic: 75.2385 deg (at least 55) at fast_high_resistors
row bias_amp_phase_margin, met on the schematic: 62.3735 deg (at least 55) at fast_high_resistors
row autozero_phase_margin, met on the schematic: 81.7726 deg (at least 55) at fast_high_resistors
row bias_startup, met on the schematic: 8.75719 us (at most 10) at fast_high_resistors
row dac_psrr, met on the schematic: 35.6613 dB (at least 30) at fast_high_resistors
row dac_saturation_margin, met on the schematic: 67.6555 mV (at least 15) at fast_high_resistors
row dac_gain_error, met on the schematic: 0.0994601 LSB (at most 0.127) at fast_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fast_high_resistors
row comparator_decision_time, met on the schematic: 0.414843 ns (at most 12) at fast_high_resistors
row sampling_switch_resistance, met on the schematic: 52.1543 Ohm (at most 13000) at fast_high_resistors
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/fast_high_resistors/spec
```

## slow_low_resistors

```
dac_linearity slow_low_resistors: sat_margin_p_source_mv=68.969, sat_margin_p_cascode_mv=34.515, sat_margin_p_divider_mv=45.225, sat_margin_p_half_source_mv=91.567, sat_margin_p_half_cascode_mv=230.17, sat_margin_n_source_mv=143.32, sat_margin_n_cascode_mv=101.78, sat_margin_n_divider_mv=70.682, sat_margin_n_half_source_mv=140.55, sat_margin_n_half_cascode_mv=328.17, sat_margin_min_mv=34.515, dnl_max_lsb=0.11867, inl_max_lsb=0.1157, lsb_mv=3.1231, monotonic=1, gain_p_error_lsb=-0.040065, gain_n_error_lsb=-0.072913, gain_error_max_lsb=0.072913
dac_step slow_low_resistors: out_high=1.2981, out_low=0.50301, last_up=3.0412e-08, last_down=1.4188e-07, sum_excursion=0.18868, settle_up_ns=20.387, settle_down_ns=31.859, settle_ns=31.859, sum_excursion_mv=188.68
iv_loop slow_low_resistors: ugf_hz=7.383e+07..1.1198e+08, phase_c=-112.93..-106.86, tmag180=-8.1099..-4.1981, pm_deg=67.069, ugf_mhz=73.83, gm_db=4.1981
bias_loop slow_low_resistors: feedback_error_mv=-0.12068, ugf_hz=1.3847e+06, phase_at_ugf=-104.37, pm_deg=75.632, ugf_mhz=1.3847, loop_gain_db=59.65
autozero_loop slow_low_resistors: ugf_track=1.3247e+07, phase_track=-101.49, ugf_reset=1.3112e+07, phase_reset=-105.2, pm_deg=74.8, ugf_mhz=13.112
bias_startup slow_low_resistors: startup_source_p_us=4.7618, source_p_ua=127.5, startup_reference_us=4.8205, startup_source_n_us=8.5705, source_n_ua=127.35, startup_us=8.5705, feedback_v=0.89988
dac_psrr slow_low_resistors: iv_supply_ua=382.99, psrr_db=33.755
comparator_decision slow_low_resistors: first=1.62, second=-2.7434e-05, delay_first=7.4638e-10, delay_second=8.9786e-10, level_first=-0.0016484, level_second=0.0043682, first_level_lsb=-0.52748, second_level_lsb=1.3978, decision_errors=0, t_decision_ns=0.89786
switch_resistance slow_low_resistors: s1_ron_min_ohm=128.81, s1_ron_max_ohm=135.5, s2_ron_min_ohm=130.09, s2_ron_max_ohm=137.03, ron_max_ohm=137.03
row dac_inl, met on the schematic: 0.115704 LSB (at most 1) at slow_low_resistors
row dac_inl_stretch, met on the schematic: 0.115704 LSB (at most 0.5) at slow_low_resistors
row dac_settling, met on the schematic: 31.8586 ns (at most 45) at slow_low_resistors
row iv_amp_phase_margin, met on the schematic: 67.0691 deg (at least 55) at slow_low_resistors
row bias_amp_phase_margin, met on the schematic: 75.6318 deg (at least 55) at slow_low_resistors
row autozero_phase_margin, met on the schematic: 74.8003 deg (at least 55) at slow_low_resistors
row bias_startup, met on the schematic: 8.57048 us (at most 10) at slow_low_resistors
row dac_psrr, met on the schematic: 33.7553 dB (at least 30) at slow_low_resistors
row dac_saturation_margin, met on the schematic: 34.5153 mV (at least 15) at slow_low_resistors
row dac_gain_error, met on the schematic: 0.0729128 LSB (at most 0.127) at slow_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at slow_low_resistors
row comparator_decision_time, met on the schematic: 0.897857 ns (at most 12) at slow_low_resistors
row sampling_switch_resistance, met on the schematic: 137.027 Ohm (at most 13000) at slow_low_resistors
Not a sign-off. Schematic of bias, dac_p_half, dac_n_half, iv_converter, sample_hold and 1 more; runs in build/crossings/slow_low_resistors/spec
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

- typical_hot_high_supply: row bias_startup, missed on the schematic: 10.3891 us (at most 10) at typical_hot_high_supply

## Runs without figures

None.
