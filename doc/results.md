<!-- written by measure/results.py from the values that signoff wrote in each run folder -->

Rows of signoff/skasegadc.toml:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| adc_dc_typical | at most 1 | 0 |  |  |  |  |  | LSB | schematic |
| adc_dc | at most 1 | 0 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| adc_supply_ripple | at most 1 | 1 | 0 | 0 | 1 | 0 |  | LSB | schematic |
| power | at most 2.4 | 1.769 |  |  |  |  |  | mW | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_icarus_stretch | at most 0 (stretch) | 0 |  |  |  |  |  |  | configured |
| logic_routing | at most 0 | 0 |  |  |  |  |  |  | configured |
| logic_slack_slow | at least 0 | 0.1791 |  |  |  |  |  | ns | configured |
| logic_slack_fast | at least 0 | 0.1817 |  |  |  |  |  | ns | configured |
| dac_dnl | at most 0.6, 20 samples |  |  |  |  |  | typical sample 1 0.2446, typical sample 2 0.1257, typical sample 3 0.1364, typical sample 4 0.1412, typical sample 5 0.1346, typical sample 6 0.07091, typical sample 7 0.1383, typical sample 8 0.1117, typical sample 9 0.1049, typical sample 10 0.1642, typical sample 11 0.1264, typical sample 12 0.1298, typical sample 13 0.1135, typical sample 14 0.1362, typical sample 15 0.06612, typical sample 16 0.09505, typical sample 17 0.2487, typical sample 18 0.1301, typical sample 19 0.07392, typical sample 20 0.1064 | LSB | schematic |
| dac_inl | at most 1 | 0.1912 | 0.09708 | 0.09886 | 0.3656 | 0.1411 |  | LSB | schematic |
| dac_inl_stretch | at most 0.5 (stretch) | 0.1912 | 0.09708 | 0.09886 | 0.3656 | 0.1411 |  | LSB | schematic |
| dac_settling | at most 45 | 33.5 | 39.01 | 23.76 | 28.5 | 30.73 |  | ns | schematic |
| iv_amp_phase_margin | at least 55 | 71.87 | 72.43 | 73.33 | 69.92 | 61 |  | deg | schematic |
| bias_amp_phase_margin | at least 55 | 69.05 | 70.04 | 68.58 | 68.35 | 74.5 |  | deg | schematic |
| autozero_phase_margin | at least 55 | 81.42 | 78.95 | 78.11 | 79.67 | 79.89 |  | deg | schematic |
| bias_startup | at most 10 | 9.286 | 9.801 | 8.111 | 7.943 | 8.778 |  | us | schematic |
| dac_psrr | at least 30 | 36.02 | 33.02 | 32 | 37.16 | 36.53 |  | dB | schematic |
| comparator_noise | printed (stretch) | 101.9 | 128.5 | 112.9 | 92.06 | 107.9 |  | uV | schematic |
| dac_saturation_margin | at least 15 | 68.47 | 59.88 | 58.91 | 71.48 | 76.65 |  | mV | schematic |
| dac_gain_error | at most 0.127 | 0.05948 | 0.01766 | 0.09837 | 0.1268 | 0.08656 |  | LSB | schematic |
| dac_gain_spread_p | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.3047 | LSB | schematic |
| dac_gain_spread_n | at most 0.253, 20 samples (sigma) |  |  |  |  |  | typical, sigma of 20 samples 0.3092 | LSB | schematic |
| comparator_decision | at most 0 | 0 | 0 | 0 | 0 | 0 |  |  | schematic |
| comparator_decision_time | at most 12 | 0.5744 | 0.8992 | 0.9606 | 0.4379 | 0.6406 |  | ns | schematic |
| sampling_switch_resistance | at most 13000 | 90.71 | 131.8 | 102 | 52.27 | 113.4 |  | Ohm | schematic |
| adc_first_code | at most 1 | 0 | 0 | 0 | 0 | 0 |  | LSB | schematic |
| logic_early_valid | at most 0 | 0 |  |  |  |  |  |  | configured |

Rows of signoff/skasegadc_dac.toml:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Other | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| dac_psrr | at least 30 | 37.74 | 33.86 | 32.51 | 38.75 | 36.57 |  | dB | layout |
