# Crossings of the ranges

Written by `make crossings` (measure/crossings.py), which runs each block's shortest benches with `signoff sim` at the crossings of the specification's ranges that the five locked corners leave out (verif/crossings.toml), and the sampling switches' on-resistance bench at slow_cold, slow_hot and fast_hot. Every line below each case is signoff's own output for that run, misses included. The netlists are those that signoff/skasegadc.toml names (schematic or extracted, as each line says). Started 2026-12-25 15:11 UTC.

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
dac_linearity slow_cold_high_supply: sat_margin_p_source_mv=59.932, sat_margin_p_cascode_mv=106.68, sat_margin_p_divider_mv=85.615, sat_margin_p_half_source_mv=74.637, sat_margin_p_half_cascode_mv=299.81, sat_margin_n_source_mv=127.82, sat_margin_n_cascode_mv=131.9, sat_margin_n_divider_mv=257.55, sat_margin_n_half_source_mv=125.87, sat_margin_n_half_cascode_mv=454.84, sat_margin_min_mv=59.932, dnl_max_lsb=0.098404, inl_max_lsb=0.25285, lsb_mv=3.121, monotonic=1, gain_p_error_lsb=-0.03457, gain_n_error_lsb=-0.11173, gain_error_max_lsb=0.11173
dac_step slow_cold_high_supply: out_high=1.2979, out_low=0.50268, last_up=3.029e-08, last_down=1.3698e-07, sum_excursion=0.15413, settle_up_ns=20.265, settle_down_ns=26.953, settle_ns=26.953, sum_excursion_mv=154.13
iv_loop slow_cold_high_supply: ugf_hz=7.0667e+07..9.0589e+07, phase_c=-106.86..-100.04, tmag180=-13.917..-8.3234, pm_deg=73.141, ugf_mhz=70.667, gm_db=8.3234
bias_loop slow_cold_high_supply: feedback_error_mv=-0.077791, ugf_hz=2.0012e+06, phase_at_ugf=-110.24, pm_deg=69.761, ugf_mhz=2.0012, loop_gain_db=71.235
autozero_loop slow_cold_high_supply: ugf_track=1.5559e+07, phase_track=-87.901, ugf_reset=1.5264e+07, phase_reset=-93.703, pm_deg=86.297, ugf_mhz=15.264
bias_startup slow_cold_high_supply: startup_source_p_us=4.6109, source_p_ua=127.51, startup_reference_us=4.6509, startup_source_n_us=5.0466, source_n_ua=127.28, startup_us=5.0466, feedback_v=0.89992
dac_psrr slow_cold_high_supply: iv_supply_ua=409.87, psrr_db=37.536
comparator_decision slow_cold_high_supply: first=1.9801, second=3.6043e-06, delay_first=4.4753e-10, delay_second=5.6737e-10, level_first=-0.0016742, level_second=0.0041185, first_level_lsb=-0.53573, second_level_lsb=1.3179, decision_errors=0, t_decision_ns=0.56737
switch_resistance slow_cold_high_supply: s1_ron_min_ohm=75.161, s1_ron_max_ohm=78.838, s2_ron_min_ohm=75.614, s2_ron_max_ohm=80.054, ron_max_ohm=80.054
row dac_inl, met on the schematic: 0.252853 LSB (at most 1) at slow_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.252853 LSB (at most 0.5) at slow_cold_high_supply
row dac_settling, met on the schematic: 26.9535 ns (at most 45) at slow_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 73.1415 deg (at least 55) at slow_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 69.7611 deg (at least 55) at slow_cold_high_supply
row autozero_phase_margin, met on the schematic: 86.2966 deg (at least 55) at slow_cold_high_supply
row bias_startup, met on the schematic: 5.04659 us (at most 10) at slow_cold_high_supply
row dac_psrr, met on the schematic: 37.5359 dB (at least 30) at slow_cold_high_supply
row dac_saturation_margin, met on the schematic: 59.9319 mV (at least 15) at slow_cold_high_supply
row dac_gain_error, met on the schematic: 0.111726 LSB (at most 0.127) at slow_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at slow_cold_high_supply
row comparator_decision_time, met on the schematic: 0.567373 ns (at most 12) at slow_cold_high_supply
row sampling_switch_resistance, met on the schematic: 80.0541 Ohm (at most 13000) at slow_cold_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/slow_cold_high_supply/spec
```

## typical_cold_low_supply

```
dac_linearity typical_cold_low_supply: sat_margin_p_source_mv=62.547, sat_margin_p_cascode_mv=172.52, sat_margin_p_divider_mv=96.689, sat_margin_p_half_source_mv=79.938, sat_margin_p_half_cascode_mv=394.43, sat_margin_n_source_mv=107.76, sat_margin_n_cascode_mv=134.73, sat_margin_n_divider_mv=232.79, sat_margin_n_half_source_mv=113.22, sat_margin_n_half_cascode_mv=479.74, sat_margin_min_mv=62.547, dnl_max_lsb=0.090534, inl_max_lsb=0.095522, lsb_mv=3.1237, monotonic=1, gain_p_error_lsb=-0.038435, gain_n_error_lsb=-0.039021, gain_error_max_lsb=0.039021
dac_step typical_cold_low_supply: out_high=1.2985, out_low=0.50295, last_up=2.7113e-08, last_down=1.4199e-07, sum_excursion=0.14575, settle_up_ns=17.088, settle_down_ns=31.967, settle_ns=31.967, sum_excursion_mv=145.75
iv_loop typical_cold_low_supply: ugf_hz=6.4105e+07..8.9929e+07, phase_c=-109.42..-102, tmag180=-12.764..-7.4198, pm_deg=70.577, ugf_mhz=64.105, gm_db=7.4198
bias_loop typical_cold_low_supply: feedback_error_mv=-0.11007, ugf_hz=2.0314e+06, phase_at_ugf=-114.93, pm_deg=65.066, ugf_mhz=2.0314, loop_gain_db=51.675
autozero_loop typical_cold_low_supply: ugf_track=1.5346e+07, phase_track=-96.745, ugf_reset=1.5083e+07, phase_reset=-101.52, pm_deg=78.484, ugf_mhz=15.083
bias_startup typical_cold_low_supply: startup_source_p_us=5.104, source_p_ua=127.51, startup_reference_us=5.104, startup_source_n_us=6.2511, source_n_ua=127.4, startup_us=6.2511, feedback_v=0.89989
dac_psrr typical_cold_low_supply: iv_supply_ua=366.47, psrr_db=34.369
comparator_decision typical_cold_low_supply: first=1.62, second=-1.9182e-06, delay_first=6.3356e-10, delay_second=7.5719e-10, level_first=-0.0016891, level_second=0.0044488, first_level_lsb=-0.54052, second_level_lsb=1.4236, decision_errors=0, t_decision_ns=0.75719
switch_resistance typical_cold_low_supply: s1_ron_min_ohm=82.429, s1_ron_max_ohm=86.508, s2_ron_min_ohm=83.296, s2_ron_max_ohm=87.415, ron_max_ohm=87.415
row dac_inl, met on the schematic: 0.0955217 LSB (at most 1) at typical_cold_low_supply
row dac_inl_stretch, met on the schematic: 0.0955217 LSB (at most 0.5) at typical_cold_low_supply
row dac_settling, met on the schematic: 31.9673 ns (at most 45) at typical_cold_low_supply
row iv_amp_phase_margin, met on the schematic: 70.5772 deg (at least 55) at typical_cold_low_supply
row bias_amp_phase_margin, met on the schematic: 65.0661 deg (at least 55) at typical_cold_low_supply
row autozero_phase_margin, met on the schematic: 78.4844 deg (at least 55) at typical_cold_low_supply
row bias_startup, met on the schematic: 6.25111 us (at most 10) at typical_cold_low_supply
row dac_psrr, met on the schematic: 34.3687 dB (at least 30) at typical_cold_low_supply
row dac_saturation_margin, met on the schematic: 62.5472 mV (at least 15) at typical_cold_low_supply
row dac_gain_error, met on the schematic: 0.0390209 LSB (at most 0.127) at typical_cold_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_low_supply
row comparator_decision_time, met on the schematic: 0.757193 ns (at most 12) at typical_cold_low_supply
row sampling_switch_resistance, met on the schematic: 87.4152 Ohm (at most 13000) at typical_cold_low_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_cold_low_supply/spec
```

## typical_cold_high_supply

```
dac_linearity typical_cold_high_supply: sat_margin_p_source_mv=62.429, sat_margin_p_cascode_mv=173.73, sat_margin_p_divider_mv=110.61, sat_margin_p_half_source_mv=81.247, sat_margin_p_half_cascode_mv=408.37, sat_margin_n_source_mv=108.61, sat_margin_n_cascode_mv=137.96, sat_margin_n_divider_mv=303.65, sat_margin_n_half_source_mv=114.02, sat_margin_n_half_cascode_mv=489.44, sat_margin_min_mv=62.429, dnl_max_lsb=0.11789, inl_max_lsb=0.31416, lsb_mv=3.1209, monotonic=1, gain_p_error_lsb=-0.024109, gain_n_error_lsb=-0.10014, gain_error_max_lsb=0.10014
dac_step typical_cold_high_supply: out_high=1.2983, out_low=0.50284, last_up=2.5689e-08, last_down=1.4103e-07, sum_excursion=0.14589, settle_up_ns=15.664, settle_down_ns=31.008, settle_ns=31.008, sum_excursion_mv=145.89
iv_loop typical_cold_high_supply: ugf_hz=6.5819e+07..9.0496e+07, phase_c=-108.07..-101.04, tmag180=-13.336..-8.2683, pm_deg=71.934, ugf_mhz=65.819, gm_db=8.2683
bias_loop typical_cold_high_supply: feedback_error_mv=-0.029646, ugf_hz=2.1127e+06, phase_at_ugf=-113.86, pm_deg=66.144, ugf_mhz=2.1127, loop_gain_db=71.742
autozero_loop typical_cold_high_supply: ugf_track=1.7276e+07, phase_track=-91.987, ugf_reset=1.7085e+07, phase_reset=-97.76, pm_deg=82.24, ugf_mhz=17.085
bias_startup typical_cold_high_supply: startup_source_p_us=4.1219, source_p_ua=127.52, startup_reference_us=4.0815, startup_source_n_us=5.3015, source_n_ua=127.33, startup_us=5.3015, feedback_v=0.89997
dac_psrr typical_cold_high_supply: iv_supply_ua=435.6, psrr_db=38.048
comparator_decision typical_cold_high_supply: first=1.98, second=5.6812e-07, delay_first=3.7599e-10, delay_second=4.9241e-10, level_first=-0.0016884, level_second=0.0041904, first_level_lsb=-0.54029, second_level_lsb=1.3409, decision_errors=0, t_decision_ns=0.49241
switch_resistance typical_cold_high_supply: s1_ron_min_ohm=68.327, s1_ron_max_ohm=71.762, s2_ron_min_ohm=68.597, s2_ron_max_ohm=72.077, ron_max_ohm=72.077
row dac_inl, met on the schematic: 0.314161 LSB (at most 1) at typical_cold_high_supply
row dac_inl_stretch, met on the schematic: 0.314161 LSB (at most 0.5) at typical_cold_high_supply
row dac_settling, met on the schematic: 31.0079 ns (at most 45) at typical_cold_high_supply
row iv_amp_phase_margin, met on the schematic: 71.9338 deg (at least 55) at typical_cold_high_supply
row bias_amp_phase_margin, met on the schematic: 66.1444 deg (at least 55) at typical_cold_high_supply
row autozero_phase_margin, met on the schematic: 82.2396 deg (at least 55) at typical_cold_high_supply
row bias_startup, met on the schematic: 5.30151 us (at most 10) at typical_cold_high_supply
row dac_psrr, met on the schematic: 38.0477 dB (at least 30) at typical_cold_high_supply
row dac_saturation_margin, met on the schematic: 62.4286 mV (at least 15) at typical_cold_high_supply
row dac_gain_error, met on the schematic: 0.100136 LSB (at most 0.127) at typical_cold_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_cold_high_supply
row comparator_decision_time, met on the schematic: 0.49241 ns (at most 12) at typical_cold_high_supply
row sampling_switch_resistance, met on the schematic: 72.0767 Ohm (at most 13000) at typical_cold_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_cold_high_supply/spec
```

## typical_hot_low_supply

```
dac_linearity typical_hot_low_supply: sat_margin_p_source_mv=73.778, sat_margin_p_cascode_mv=108.95, sat_margin_p_divider_mv=76.114, sat_margin_p_half_source_mv=98.04, sat_margin_p_half_cascode_mv=339.84, sat_margin_n_source_mv=114.53, sat_margin_n_cascode_mv=116.08, sat_margin_n_divider_mv=151.27, sat_margin_n_half_source_mv=124.58, sat_margin_n_half_cascode_mv=378.39, sat_margin_min_mv=73.778, dnl_max_lsb=0.078174, inl_max_lsb=0.099527, lsb_mv=3.1237, monotonic=1, gain_p_error_lsb=-0.026693, gain_n_error_lsb=-0.042173, gain_error_max_lsb=0.042173
dac_step typical_hot_low_supply: out_high=1.2986, out_low=0.50327, last_up=3.3359e-08, last_down=1.4738e-07, sum_excursion=0.17645, settle_up_ns=23.334, settle_down_ns=37.354, settle_ns=37.354, sum_excursion_mv=176.45
iv_loop typical_hot_low_supply: ugf_hz=5.6655e+07..8.1339e+07, phase_c=-112.17..-104.23, tmag180=-10.685..-6.5275, pm_deg=67.827, ugf_mhz=56.655, gm_db=6.5275
bias_loop typical_hot_low_supply: feedback_error_mv=-0.023696, ugf_hz=1.4534e+06, phase_at_ugf=-107.43, pm_deg=72.568, ugf_mhz=1.4534, loop_gain_db=64.249
autozero_loop typical_hot_low_supply: ugf_track=1.2886e+07, phase_track=-96.046, ugf_reset=1.275e+07, phase_reset=-100.27, pm_deg=79.733, ugf_mhz=12.751
bias_startup typical_hot_low_supply: startup_source_p_us=4.4531, source_p_ua=127.52, startup_reference_us=4.4631, startup_source_n_us=5.4626, source_n_ua=127.42, startup_us=5.4626, feedback_v=0.89998
dac_psrr typical_hot_low_supply: iv_supply_ua=409.62, psrr_db=35.957
comparator_decision typical_hot_low_supply: first=1.62, second=3.7045e-05, delay_first=5.9441e-10, delay_second=7.4137e-10, level_first=-0.0016596, level_second=0.0044609, first_level_lsb=-0.53106, second_level_lsb=1.4275, decision_errors=0, t_decision_ns=0.74137
switch_resistance typical_hot_low_supply: s1_ron_min_ohm=110.25, s1_ron_max_ohm=116.77, s2_ron_min_ohm=111.12, s2_ron_max_ohm=117.69, ron_max_ohm=117.69
row dac_inl, met on the schematic: 0.0995266 LSB (at most 1) at typical_hot_low_supply
row dac_inl_stretch, met on the schematic: 0.0995266 LSB (at most 0.5) at typical_hot_low_supply
row dac_settling, met on the schematic: 37.3538 ns (at most 45) at typical_hot_low_supply
row iv_amp_phase_margin, met on the schematic: 67.8268 deg (at least 55) at typical_hot_low_supply
row bias_amp_phase_margin, met on the schematic: 72.5683 deg (at least 55) at typical_hot_low_supply
row autozero_phase_margin, met on the schematic: 79.7334 deg (at least 55) at typical_hot_low_supply
row bias_startup, met on the schematic: 5.46258 us (at most 10) at typical_hot_low_supply
row dac_psrr, met on the schematic: 35.9569 dB (at least 30) at typical_hot_low_supply
row dac_saturation_margin, met on the schematic: 73.7784 mV (at least 15) at typical_hot_low_supply
row dac_gain_error, met on the schematic: 0.0421734 LSB (at most 0.127) at typical_hot_low_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_low_supply
row comparator_decision_time, met on the schematic: 0.741373 ns (at most 12) at typical_hot_low_supply
row sampling_switch_resistance, met on the schematic: 117.692 Ohm (at most 13000) at typical_hot_low_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_hot_low_supply/spec
```

## typical_hot_high_supply

```
dac_linearity typical_hot_high_supply: sat_margin_p_source_mv=74.166, sat_margin_p_cascode_mv=110.47, sat_margin_p_divider_mv=91.516, sat_margin_p_half_source_mv=99.278, sat_margin_p_half_cascode_mv=356.02, sat_margin_n_source_mv=115.83, sat_margin_n_cascode_mv=120.87, sat_margin_n_divider_mv=191.02, sat_margin_n_half_source_mv=125.84, sat_margin_n_half_cascode_mv=380.86, sat_margin_min_mv=74.166, dnl_max_lsb=0.11145, inl_max_lsb=0.29291, lsb_mv=3.1213, monotonic=1, gain_p_error_lsb=-0.017755, gain_n_error_lsb=-0.10151, gain_error_max_lsb=0.10151
dac_step typical_hot_high_supply: out_high=1.2984, out_low=0.50326, last_up=3.3284e-08, last_down=1.4829e-07, sum_excursion=0.15336, settle_up_ns=23.259, settle_down_ns=38.266, settle_ns=38.266, sum_excursion_mv=153.36
iv_loop typical_hot_high_supply: ugf_hz=5.7868e+07..8.2171e+07, phase_c=-110.91..-103.29, tmag180=-11.063..-6.8199, pm_deg=69.086, ugf_mhz=57.868, gm_db=6.8199
bias_loop typical_hot_high_supply: feedback_error_mv=-0.014667, ugf_hz=1.4802e+06, phase_at_ugf=-107.26, pm_deg=72.735, ugf_mhz=1.4802, loop_gain_db=69.579
autozero_loop typical_hot_high_supply: ugf_track=1.372e+07, phase_track=-94.523, ugf_reset=1.3644e+07, phase_reset=-99.151, pm_deg=80.849, ugf_mhz=13.644
bias_startup typical_hot_high_supply: startup_source_p_us=3.8534, source_p_ua=127.53, startup_reference_us=3.8634, startup_source_n_us=5.0079, source_n_ua=127.36, startup_us=5.0079, feedback_v=0.89999
dac_psrr typical_hot_high_supply: iv_supply_ua=470.47, psrr_db=37.576
comparator_decision typical_hot_high_supply: first=1.98, second=-3.2764e-05, delay_first=4.0272e-10, delay_second=5.7329e-10, level_first=-0.0016591, level_second=0.0042536, first_level_lsb=-0.5309, second_level_lsb=1.3612, decision_errors=0, t_decision_ns=0.57329
switch_resistance typical_hot_high_supply: s1_ron_min_ohm=90.844, s1_ron_max_ohm=96.491, s2_ron_min_ohm=90.826, s2_ron_max_ohm=96.505, ron_max_ohm=96.505
row dac_inl, met on the schematic: 0.29291 LSB (at most 1) at typical_hot_high_supply
row dac_inl_stretch, met on the schematic: 0.29291 LSB (at most 0.5) at typical_hot_high_supply
row dac_settling, met on the schematic: 38.2658 ns (at most 45) at typical_hot_high_supply
row iv_amp_phase_margin, met on the schematic: 69.0858 deg (at least 55) at typical_hot_high_supply
row bias_amp_phase_margin, met on the schematic: 72.7352 deg (at least 55) at typical_hot_high_supply
row autozero_phase_margin, met on the schematic: 80.849 deg (at least 55) at typical_hot_high_supply
row bias_startup, met on the schematic: 5.00786 us (at most 10) at typical_hot_high_supply
row dac_psrr, met on the schematic: 37.5764 dB (at least 30) at typical_hot_high_supply
row dac_saturation_margin, met on the schematic: 74.1659 mV (at least 15) at typical_hot_high_supply
row dac_gain_error, met on the schematic: 0.101509 LSB (at most 0.127) at typical_hot_high_supply
row comparator_decision, met on the schematic: 0 (at most 0) at typical_hot_high_supply
row comparator_decision_time, met on the schematic: 0.573292 ns (at most 12) at typical_hot_high_supply
row sampling_switch_resistance, met on the schematic: 96.5054 Ohm (at most 13000) at typical_hot_high_supply
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/typical_hot_high_supply/spec
```

## fast_high_resistors

```
dac_linearity fast_high_resistors: sat_margin_p_source_mv=66.443, sat_margin_p_cascode_mv=236.35, sat_margin_p_divider_mv=134.94, sat_margin_p_half_source_mv=88.215, sat_margin_p_half_cascode_mv=513.14, sat_margin_n_source_mv=93.978, sat_margin_n_cascode_mv=142.78, sat_margin_n_divider_mv=337.58, sat_margin_n_half_source_mv=106.11, sat_margin_n_half_cascode_mv=513.51, sat_margin_min_mv=66.443, dnl_max_lsb=0.14079, inl_max_lsb=0.37991, lsb_mv=3.1207, monotonic=1, gain_p_error_lsb=-0.019541, gain_n_error_lsb=-0.099309, gain_error_max_lsb=0.099309
dac_step fast_high_resistors: out_high=1.2986, out_low=0.50316, last_up=3.2259e-08, last_down=1.4366e-07, sum_excursion=0.14541, settle_up_ns=22.235, settle_down_ns=33.631, settle_ns=33.631, sum_excursion_mv=145.41
iv_loop fast_high_resistors: ugf_hz=5.3695e+07..7.2579e+07, phase_c=-106.8..-99.905, tmag180=-14.202..-9.3114, pm_deg=73.204, ugf_mhz=53.695, gm_db=9.3114
bias_loop fast_high_resistors: feedback_error_mv=0.0087019, ugf_hz=2.2029e+06, phase_at_ugf=-117.07, pm_deg=62.931, ugf_mhz=2.2029, loop_gain_db=72.168
autozero_loop fast_high_resistors: ugf_track=1.5677e+07, phase_track=-92.253, ugf_reset=1.5546e+07, phase_reset=-98.229, pm_deg=81.772, ugf_mhz=15.546
bias_startup fast_high_resistors: startup_source_p_us=4.053, source_p_ua=127.53, startup_reference_us=4.0358, startup_source_n_us=5.5658, source_n_ua=127.38, startup_us=5.5658, feedback_v=0.90001
dac_psrr fast_high_resistors: iv_supply_ua=466.25, psrr_db=38.336
comparator_decision fast_high_resistors: first=1.98, second=-5.1292e-06, delay_first=3.2705e-10, delay_second=4.1252e-10, level_first=-0.0017017, level_second=0.00427, first_level_lsb=-0.54453, second_level_lsb=1.3664, decision_errors=0, t_decision_ns=0.41252
switch_resistance fast_high_resistors: s1_ron_min_ohm=50.789, s1_ron_max_ohm=52.154, s2_ron_min_ohm=50.615, s2_ron_max_ohm=51.954, ron_max_ohm=52.154
row dac_inl, met on the schematic: 0.37991 LSB (at most 1) at fast_high_resistors
row dac_inl_stretch, met on the schematic: 0.37991 LSB (at most 0.5) at fast_high_resistors
row dac_settling, met on the schematic: 33.6307 ns (at most 45) at fast_high_resistors
row iv_amp_phase_margin, met on the schematic: 73.2038 deg (at least 55) at fast_high_resistors
row bias_amp_phase_margin, met on the schematic: 62.9314 deg (at least 55) at fast_high_resistors
row autozero_phase_margin, met on the schematic: 81.7715 deg (at least 55) at fast_high_resistors
row bias_startup, met on the schematic: 5.56578 us (at most 10) at fast_high_resistors
row dac_psrr, met on the schematic: 38.3359 dB (at least 30) at fast_high_resistors
row dac_saturation_margin, met on the schematic: 66.4429 mV (at least 15) at fast_high_resistors
row dac_gain_error, met on the schematic: 0.0993093 LSB (at most 0.127) at fast_high_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at fast_high_resistors
row comparator_decision_time, met on the schematic: 0.412522 ns (at most 12) at fast_high_resistors
row sampling_switch_resistance, met on the schematic: 52.1543 Ohm (at most 13000) at fast_high_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/fast_high_resistors/spec
```

## slow_low_resistors

```
dac_linearity slow_low_resistors: sat_margin_p_source_mv=68.952, sat_margin_p_cascode_mv=40.223, sat_margin_p_divider_mv=51.206, sat_margin_p_half_source_mv=91.608, sat_margin_p_half_cascode_mv=230.12, sat_margin_n_source_mv=137.66, sat_margin_n_cascode_mv=101.97, sat_margin_n_divider_mv=53.522, sat_margin_n_half_source_mv=140.44, sat_margin_n_half_cascode_mv=324.77, sat_margin_min_mv=40.223, dnl_max_lsb=0.15255, inl_max_lsb=0.12597, lsb_mv=3.1234, monotonic=1, gain_p_error_lsb=-0.03054, gain_n_error_lsb=-0.080726, gain_error_max_lsb=0.080726
dac_step slow_low_resistors: out_high=1.2982, out_low=0.50291, last_up=3.0957e-08, last_down=1.4145e-07, sum_excursion=0.17966, settle_up_ns=20.932, settle_down_ns=31.423, settle_ns=31.423, sum_excursion_mv=179.66
iv_loop slow_low_resistors: ugf_hz=7.0081e+07..1.0904e+08, phase_c=-114.68..-107.12, tmag180=-8.6984..-4.2573, pm_deg=65.324, ugf_mhz=70.081, gm_db=4.2573
bias_loop slow_low_resistors: feedback_error_mv=-0.12073, ugf_hz=1.3673e+06, phase_at_ugf=-103.96, pm_deg=76.037, ugf_mhz=1.3674, loop_gain_db=59.646
autozero_loop slow_low_resistors: ugf_track=1.3247e+07, phase_track=-101.49, ugf_reset=1.3112e+07, phase_reset=-105.2, pm_deg=74.8, ugf_mhz=13.112
bias_startup slow_low_resistors: startup_source_p_us=5.1334, source_p_ua=127.51, startup_reference_us=5.1434, startup_source_n_us=5.9569, source_n_ua=127.34, startup_us=5.9569, feedback_v=0.89988
dac_psrr slow_low_resistors: iv_supply_ua=382.99, psrr_db=34.643
comparator_decision slow_low_resistors: first=1.62, second=-3.5448e-05, delay_first=7.4638e-10, delay_second=8.9115e-10, level_first=-0.0016487, level_second=0.0043851, first_level_lsb=-0.52758, second_level_lsb=1.4032, decision_errors=0, t_decision_ns=0.89115
switch_resistance slow_low_resistors: s1_ron_min_ohm=128.81, s1_ron_max_ohm=135.5, s2_ron_min_ohm=130.09, s2_ron_max_ohm=137.03, ron_max_ohm=137.03
row dac_inl, met on the schematic: 0.125971 LSB (at most 1) at slow_low_resistors
row dac_inl_stretch, met on the schematic: 0.125971 LSB (at most 0.5) at slow_low_resistors
row dac_settling, met on the schematic: 31.4232 ns (at most 45) at slow_low_resistors
row iv_amp_phase_margin, met on the schematic: 65.3243 deg (at least 55) at slow_low_resistors
row bias_amp_phase_margin, met on the schematic: 76.0373 deg (at least 55) at slow_low_resistors
row autozero_phase_margin, met on the schematic: 74.8 deg (at least 55) at slow_low_resistors
row bias_startup, met on the schematic: 5.95694 us (at most 10) at slow_low_resistors
row dac_psrr, met on the schematic: 34.6431 dB (at least 30) at slow_low_resistors
row dac_saturation_margin, met on the schematic: 40.2227 mV (at least 15) at slow_low_resistors
row dac_gain_error, met on the schematic: 0.0807262 LSB (at most 0.127) at slow_low_resistors
row comparator_decision, met on the schematic: 0 (at most 0) at slow_low_resistors
row comparator_decision_time, met on the schematic: 0.891147 ns (at most 12) at slow_low_resistors
row sampling_switch_resistance, met on the schematic: 137.027 Ohm (at most 13000) at slow_low_resistors
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/crossings/slow_low_resistors/spec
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

No row was missed in the runs that gave figures.

## Runs without figures

None.
