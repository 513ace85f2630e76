# The converter model's long records

Written by `make model-records` (measure/model_records.py) from the tree at commit 352fb89, started 2026-12-26 11:14 UTC, finished in 62 s. Every figure comes from the real-number model of the converter (model/skasegadc.sv: rtl/adc_logic.sv around model/adc_analog_model.sv) in Icarus Verilog, with each corner's parameters from element runs of the transistor blocks at that corner (measure/model_bench.py); no transistor simulation runs here. The table gives each parameter file as it was read, and its first line says what wrote it. The comparator noise of every run starts from seed 1, the Seed default of model/skasegadc.sv. Each run has 300 s; the longest took 21 s.

| Corner | Parameter file | SHA-256, first 12 digits | First line |
|---|---|---|---|
| typical | model/parameters/typical.txt | 8e188ec3efb4 | # skasegadc model parameters at typical, written by measure/model_bench.py from element runs |
| slow_hot | model/parameters/slow_hot.txt | 5ab3dd19b49b | # skasegadc model parameters at slow_hot, written by measure/model_bench.py from element runs |
| slow_cold | model/parameters/slow_cold.txt | 2217453e660b | # skasegadc model parameters at slow_cold, written by measure/model_bench.py from element runs |
| fast_cold | model/parameters/fast_cold.txt | 12c7f02a92f7 | # skasegadc model parameters at fast_cold, written by measure/model_bench.py from element runs |
| fast_hot | model/parameters/fast_hot.txt | d5048c56a7c3 | # skasegadc model parameters at fast_hot, written by measure/model_bench.py from element runs |

## Code density

verif/model_ramp.sv drives a linear ramp from -4 to 259 LSB above the centre of code 0 over 8448 conversions, about 32 samples a code, and measure/code_density.py takes DNL and INL from the histogram of the inner codes 1 to 254. Each figure is the worst value with its sign and the code where it lies; the INL of a code is the error of its upper transition. The transition error is a transition's distance from its ideal level, n - 0.5 LSB above 0.5 V for the step up to code n, offset and gain error included; the ramp's known levels place each transition to within half a step (1/64 LSB).

| Corner | DNL (LSB) | INL, endpoint (LSB) | INL, best fit (LSB) | Missing codes | Transition error (LSB) | Hits a code |
|---|---|---|---|---|---|---|
| typical | -0.097 at 130 | -0.201 at 136 | +0.199 at 240 | none | -0.350 at 171 | 32.1 |
| slow_hot | -0.128 at 97 | -0.172 at 136 | +0.136 at 96 | none | -0.408 at 137 | 32.1 |
| slow_cold | -0.096 at 34 | -0.125 at 53 | +0.113 at 31 | none | -0.365 at 249 | 32.1 |
| fast_cold | +0.153 at 144 | -0.415 at 136 | +0.343 at 240 | none | -0.532 at 137 | 32.1 |
| fast_hot | -0.159 at 248 | -0.199 at 136 | -0.172 at 136 | none | -0.458 at 249 | 32.1 |

## SNDR over input frequency

verif/model_sine.sv drives a coherent sine of -0.5 dBFS, 1024 points at 1 MS/s, and measure/spectrum.py analyses the record without a window. Each cell gives SNDR in dB, ENOB in bits and SFDR in dBc.

| Input | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 2.9 kHz (3 cycles) | 49.19 / 7.88 / 67.5 | 49.29 / 7.89 / 66.5 | 49.26 / 7.89 / 67.7 | 48.82 / 7.82 / 66.2 | 49.29 / 7.90 / 66.5 |
| 30.3 kHz (31 cycles) | 49.13 / 7.87 / 67.8 | 49.19 / 7.88 / 66.1 | 49.23 / 7.89 / 66.8 | 48.86 / 7.82 / 66.1 | 49.26 / 7.89 / 65.7 |
| 124.0 kHz (127 cycles) | 49.15 / 7.87 / 66.0 | 49.22 / 7.88 / 65.4 | 49.24 / 7.89 / 66.2 | 48.86 / 7.82 / 66.5 | 49.32 / 7.90 / 66.5 |
| 245.1 kHz (251 cycles) | 49.17 / 7.88 / 67.3 | 49.30 / 7.90 / 67.2 | 49.25 / 7.89 / 67.5 | 48.77 / 7.81 / 66.1 | 49.29 / 7.89 / 68.0 |
| 374.0 kHz (383 cycles) | 49.16 / 7.87 / 67.5 | 49.21 / 7.88 / 66.1 | 49.26 / 7.89 / 66.2 | 48.82 / 7.82 / 67.1 | 49.28 / 7.89 / 66.1 |
| 497.1 kHz (509 cycles) | 49.10 / 7.86 / 66.8 | 49.25 / 7.89 / 67.1 | 49.21 / 7.88 / 67.7 | 48.73 / 7.80 / 65.3 | 49.27 / 7.89 / 66.2 |

## SNDR over amplitude

The same bench at 31 cycles, 30.3 kHz. Each cell gives SNDR in dB, ENOB in bits and SFDR in dBc.

| Amplitude | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| -0.5 dBFS | 49.13 / 7.87 / 67.8 | 49.19 / 7.88 / 66.1 | 49.23 / 7.89 / 66.8 | 48.86 / 7.82 / 66.1 | 49.26 / 7.89 / 65.7 |
| -3 dBFS | 46.89 / 7.50 / 62.2 | 46.85 / 7.49 / 63.8 | 46.96 / 7.51 / 62.4 | 46.29 / 7.40 / 62.0 | 46.89 / 7.50 / 62.3 |
| -6 dBFS | 43.62 / 6.95 / 62.2 | 43.81 / 6.98 / 60.1 | 43.68 / 6.96 / 59.7 | 43.14 / 6.87 / 58.8 | 43.77 / 6.98 / 61.2 |
| -12 dBFS | 37.55 / 5.94 / 53.6 | 37.80 / 5.99 / 52.2 | 37.64 / 5.96 / 53.4 | 37.23 / 5.89 / 52.5 | 37.76 / 5.98 / 53.5 |
| -20 dBFS | 29.77 / 4.65 / 42.4 | 29.71 / 4.64 / 42.6 | 29.78 / 4.65 / 43.1 | 29.70 / 4.64 / 43.8 | 29.88 / 4.67 / 42.8 |
| -40 dBFS | 10.60 / 1.47 / 16.5 | 10.01 / 1.37 / 15.5 | 10.75 / 1.49 / 19.9 | 10.50 / 1.45 / 14.6 | 9.98 / 1.36 / 14.5 |

## Failures

None of the 60 runs at typical, slow_hot, slow_cold, fast_cold, fast_hot failed.

## Not run

Every corner ran.
