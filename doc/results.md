<!-- written by measure/results.py from the values that signoff wrote in each run folder -->

Rows of signoff/skasegadc.toml:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| adc_dc_typical | at most 1 | 1 |  |  |  |  |  | LSB | schematic |
| adc_dc | at most 1 | 1 | 1 | 1 | 1 | 2 |  | LSB | schematic |
| adc_supply_ripple | at most 1 | 1 | 1 | 1 | 1 | 1 |  | LSB | schematic |
| power | at most 2.4 | 1.283 |  |  |  |  |  | mW | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_icarus_stretch | at most 0 (stretch) | 0 |  |  |  |  |  |  | configured |
| logic_routing | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_slack_slow | at least 0 | 0.1791 |  |  |  |  |  | ns | configured |
| logic_slack_fast | at least 0 | 0.1817 |  |  |  |  |  | ns | configured |
| dac_dnl | at most 0.6, 20 samples |  |  |  |  |  | typical sample 1 0.1284, typical sample 2 0.1925, typical sample 3 0.1528, typical sample 4 0.2596, typical sample 5 0.1552, typical sample 6 0.07422, typical sample 7 0.1084, typical sample 8 0.1412, typical sample 9 0.1046, typical sample 10 0.1198, typical sample 11 0.1001, typical sample 12 0.137, typical sample 13 0.1057, typical sample 14 0.08152, typical sample 15 0.07942, typical sample 16 0.1339, typical sample 17 0.143, typical sample 18 0.146, typical sample 19 0.09425, typical sample 20 0.0845 | LSB | schematic |
| dac_inl | at most 1 | 0.1638 | 0.1724 | 0.09835 | 0.3038 | 2.064 |  | LSB | schematic |
| dac_inl_stretch | at most 0.5 (stretch) | 0.1638 | 0.1724 | 0.09835 | 0.3038 | 2.064 |  | LSB | schematic |
| dac_settling | at most 45 | 27.11 | 28.72 | 21.95 | 22.61 | 30.36 |  | ns | schematic |
| iv_amp_phase_margin | at least 55 | 63.51 | 65.13 | 65.3 | 61.32 | 59.25 |  | deg | schematic |
| bias_amp_phase_margin | at least 55 | 72.93 | 72.55 | 75.47 | 73.49 | 72.38 |  | deg | schematic |
| autozero_phase_margin | at least 55 | 81.56 | 79 | 78.02 | 79.71 | 80.22 |  | deg | schematic |
| bias_startup | at most 10 | 3.922 | 5.262 | 5.124 | 2.948 | 5.494 |  | us | schematic |
| dac_psrr | at least 30 | 33.42 | 32.1 | 30.98 | 32.87 | 18.01 |  | dB | schematic |
| comparator_noise | printed (stretch) | 106.7 | 132.5 | 123.3 | 97.77 | 116.5 |  | uV | schematic |
| dac_saturation_margin | at least 15 | 94.71 | 20.26 | 23.35 | 52.27 | 27.52 |  | mV | schematic |
| dac_gain_error | at most 0.127 | 0.723 | 1.15 | 0.5793 | 0.608 | 4.581 |  | LSB | schematic |
| dac_gain_spread_p | at most 0.76, 20 samples (3sigma) |  |  |  |  |  | typical, 3sigma of 20 samples -1.728, typical, 3sigma of 20 samples 1.36 | LSB | schematic |
| dac_gain_spread_n | at most 0.76, 20 samples (3sigma) |  |  |  |  |  | typical, 3sigma of 20 samples -2.421, typical, 3sigma of 20 samples 1.336 | LSB | schematic |
| comparator_decision | at most 0 | 0 | 0 | 0 | 0 | 0 |  |  | schematic |
| comparator_decision_time | at most 12 | 0.6228 | 0.9111 | 0.982 | 0.4308 | 0.6878 |  | ns | schematic |
| sampling_switch_resistance | at most 13000 | 90.71 | 131.8 | 102 | 52.27 | 113.4 |  | Ohm | schematic |
| adc_first_code | at most 1 | 0 | 0 | 0 | 1 | 1 |  | LSB | schematic |
| logic_early_valid | at most 0 | 0 |  |  |  |  |  |  | configured |

Rows of signoff/skasegadc_dac.toml:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| dac_psrr | at least 30 | 35.86 | 30.93 | 31.34 | 35.06 | 17.28 |  | dB | layout |
