<!-- written by measure/results.py from the values that signoff wrote in each run folder -->

Rows of signoff/skasegadc.toml. Extracted from the drawn layout: dac_p_half, dac_n_half. From the schematic: sample_hold, comparator, iv_converter, bias. signoff's Netlist column reads 'schematic' for a run in which any block is a schematic.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| adc_dc_typical | at most 1 | 0 |  |  |  |  |  | LSB | schematic |
| adc_dc | at most 1 | 0 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| adc_supply_ripple | at most 1 | 1 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| power | at most 2.4 | 1.77 |  |  |  |  |  | mW | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_icarus_stretch | at most 0 (stretch) | 0 |  |  |  |  |  |  | configured |
| logic_routing | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_slack_slow | at least 0 | 0.1791 |  |  |  |  |  | ns | configured |
| logic_slack_fast | at least 0 | 0.1817 |  |  |  |  |  | ns | configured |
| dac_dnl | at most 0.6, 20 samples |  |  |  |  |  | typical sample 1 0.1118, typical sample 2 0.0953, typical sample 3 0.1039, typical sample 4 0.09022, typical sample 5 0.1306, typical sample 6 0.1101, typical sample 7 0.1695, typical sample 8 0.1241, typical sample 9 0.1054, typical sample 10 0.09544, typical sample 11 0.1295, typical sample 12 0.2014, typical sample 13 0.1933, typical sample 14 0.09175, typical sample 15 0.1937, typical sample 16 0.1048, typical sample 17 0.1042, typical sample 18 0.1014, typical sample 19 0.1368, typical sample 20 0.1821 | LSB | schematic |
| dac_inl | at most 1 | 0.1794 | 0.09916 | 0.106 | 0.358 | 0.1312 |  | LSB | schematic |
| dac_inl_stretch | at most 0.5 (stretch) | 0.1794 | 0.09916 | 0.106 | 0.358 | 0.1312 |  | LSB | schematic |
| dac_settling | at most 45 | 34.23 | 29.83 | 21.08 | 29.3 | 30.29 |  | ns | schematic |
| iv_amp_phase_margin | at least 55 | 69.96 | 70.44 | 71.46 | 68.52 | 61.53 |  | deg | schematic |
| bias_amp_phase_margin | at least 55 | 69.54 | 70.61 | 69.06 | 68.75 | 74.83 |  | deg | schematic |
| autozero_phase_margin | at least 55 | 81.42 | 78.95 | 78.11 | 79.67 | 79.89 |  | deg | schematic |
| bias_startup | at most 10 | 5.511 | 5.503 | 6.331 | 5.01 | 5.287 |  | us | schematic |
| dac_psrr | at least 30 | 37.36 | 34.97 | 33.03 | 39.21 | 35.88 |  | dB | schematic |
| comparator_noise | printed (stretch) | 102.6 | 128.9 | 113.1 | 92.48 | 108.3 |  | uV | schematic |
| dac_saturation_margin | at least 15 | 69.61 | 65.58 | 58.61 | 71.71 | 82.93 |  | mV | schematic |
| dac_gain_error | at most 0.127 | 0.05965 | 0.02132 | 0.1047 | 0.1267 | 0.0869 |  | LSB | schematic |
| dac_gain_spread_p | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.2471 | LSB | schematic |
| dac_gain_spread_n | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.2125 | LSB | schematic |
| comparator_decision | at most 0 | 0 | 0 | 0 | 0 | 0 |  |  | schematic |
| comparator_decision_time | at most 12 | 0.5895 | 0.9001 | 0.9613 | 0.4157 | 0.6398 |  | ns | schematic |
| sampling_switch_resistance | at most 13000 | 90.71 | 131.8 | 102 | 52.27 | 113.4 |  | Ohm | schematic |
| adc_first_code | at most 1 | 0 | 0 | 0 | 0 | 0 |  | LSB | schematic |
| logic_early_valid | at most 0 | 0 |  |  |  |  |  |  | configured |

Rows of signoff/skasegadc_dac.toml. Extracted from the drawn layout: dac_p_half, dac_n_half.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| dac_psrr | at least 30 | 37.36 | 34.97 | 33.03 | 39.21 | 35.88 |  | dB | layout |
