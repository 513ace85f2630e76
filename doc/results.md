<!-- written by measure/results.py from the values that signoff wrote in each run folder -->

Rows of signoff/skasegadc.toml. Extracted from the drawn layout: dac_p_half, dac_n_half. From the schematic: sample_hold, comparator, iv_converter, bias. signoff's Netlist column reads 'schematic' for a run in which any block is a schematic.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| adc_dc_typical | at most 1 | 0 |  |  |  |  |  | LSB | schematic |
| adc_dc | at most 1 | 0 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| adc_supply_ripple | at most 1 | 0 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| power | at most 2.4 | 1.776 |  |  |  |  |  | mW | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_icarus_stretch | at most 0 (stretch) | 0 |  |  |  |  |  |  | configured |
| logic_routing | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_slack_slow | at least 0 | 0.1791 |  |  |  |  |  | ns | configured |
| logic_slack_fast | at least 0 | 0.1817 |  |  |  |  |  | ns | configured |
| model_sndr | at least 39 | 49.13 | 49.19 | 49.23 | 48.86 | 49.26 |  | dB | schematic |
| model_sndr_stretch | at least 44 (stretch) | 49.13 | 49.19 | 49.23 | 48.86 | 49.26 |  | dB | schematic |
| model_agreement | at most 0.25 | 0.02776 | 0.03092 | 0.03235 | 0.0291 | 0.02743 |  | LSB | schematic |
| dac_dnl | at most 0.6, 20 samples |  |  |  |  |  | typical sample 1 0.1931, typical sample 2 0.1294, typical sample 3 0.2635, typical sample 4 0.1898, typical sample 5 0.1044, typical sample 6 0.1772, typical sample 7 0.1143, typical sample 8 0.08384, typical sample 9 0.2816, typical sample 10 0.1253, typical sample 11 0.231, typical sample 12 0.1572, typical sample 13 0.2166, typical sample 14 0.2013, typical sample 15 0.06763, typical sample 16 0.1055, typical sample 17 0.1963, typical sample 18 0.07114, typical sample 19 0.06895, typical sample 20 0.09512 | LSB | schematic |
| dac_inl | at most 1 | 0.1795 | 0.09916 | 0.106 | 0.358 | 0.1312 |  | LSB | schematic |
| dac_inl_stretch | at most 0.5 (stretch) | 0.1795 | 0.09916 | 0.106 | 0.358 | 0.1312 |  | LSB | schematic |
| dac_settling | at most 45 | 35.33 | 41.1 | 23.22 | 28.66 | 29.07 |  | ns | schematic |
| iv_amp_phase_margin | at least 55 | 70.05 | 70.53 | 71.55 | 68.52 | 56.99 |  | deg | schematic |
| bias_amp_phase_margin | at least 55 | 69.77 | 70.81 | 69.02 | 69.03 | 75.08 |  | deg | schematic |
| autozero_phase_margin | at least 55 | 81.42 | 78.95 | 78.11 | 79.67 | 79.89 |  | deg | schematic |
| bias_startup | at most 10 | 5.801 | 5.873 | 6.51 | 5.246 | 5.557 |  | us | schematic |
| dac_psrr | at least 30 | 37.92 | 34.4 | 32.31 | 39.27 | 36.8 |  | dB | schematic |
| comparator_noise | printed (stretch) | 105 | 130.8 | 115.8 | 94.73 | 109.6 |  | uV | schematic |
| dac_saturation_margin | at least 15 | 69.15 | 66.25 | 58.61 | 71.72 | 83.54 |  | mV | schematic |
| dac_gain_error | at most 0.127 | 0.05962 | 0.02132 | 0.1047 | 0.1267 | 0.0869 |  | LSB | schematic |
| dac_gain_spread_p | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.2451 | LSB | schematic |
| dac_gain_spread_n | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.2476 | LSB | schematic |
| dac_step_residue | at most 0.1 | 0.02953 | 0.04651 | 0.01281 | 0.03966 | 0.07612 |  | LSB | schematic |
| dac_settling_slow_hot_high_supply | at most 45 |  |  |  |  |  | slow_hot vdd=1.98 45.33 | ns | schematic |
| dac_rail | at most 0.25 | 0.06091 | 0.0526 | 0.07252 | 0.07197 | 0.06893 |  | LSB | schematic |
| iv_gain_margin | at least 10 | 6.193 | 6.425 | 7.491 | 5.635 | 5.325 |  | dB | schematic |
| comparator_decision | at most 0 | 0 | 0 | 0 | 0 | 0 |  |  | schematic |
| comparator_decision_time | at most 12 | 0.7072 | 1.051 | 1.299 | 0.4828 | 0.6889 |  | ns | schematic |
| sampling_switch_resistance | at most 13000 | 90.71 | 131.8 | 102 | 52.27 | 113.4 |  | Ohm | schematic |
| adc_first_code | at most 1 | 0 | 0 | 0 | 0 | 0 |  | LSB | schematic |
| logic_early_valid | at most 0 | 0 |  |  |  |  |  |  | configured |

Rows of signoff/skasegadc_dac.toml. Extracted from the drawn layout: dac_p_half, dac_n_half.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| dac_psrr | at least 30 | 37.92 | 34.4 | 32.31 | 39.27 | 36.8 |  | dB | layout |
