# The converter over mismatch

Written by `make adc-mismatch` (measure/adc_mismatch.py), which runs adc_dc at typical with `signoff sim` over its nominal run and 20 mismatch samples of signoff's fixed seeds, on the netlists that signoff/skasegadc.toml names. Each row is one run: the worst code error of the eight quiet conversions, the worst move of the four ripple inputs against their quiet codes, the first valid code's error, the supply power, and every conversion that read another code. The last line of signoff sim's summary below names the blocks that ran as schematics; the others ran from their extracted layout. Started 2026-12-25 21:04 UTC; signoff sim exited with 0.

| Sample | Code error (LSB) | Move (LSB) | First code (LSB) | Power (mW) | Conversions off |
|---|---|---|---|---|---|
| nominal | 0 | 1 | 0 | 1.770 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 1 | 1 | 1 | 0 | 1.733 | 218 read 219 (quiet), 253 read 254 (quiet), 2 read 3 (fall:az), 2 read 3 (rise:high), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 2 | 1 | 1 | 0 | 1.732 | 253 read 254 (quiet), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 3 | 0 | 1 | 0 | 1.691 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 4 | 1 | 1 | 0 | 1.798 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 5 | 0 | 1 | 0 | 1.828 | 2 read 3 (fall:az), 2 read 3 (rise:high) |
| 6 | 1 | 0 | 0 | 1.817 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 7 | 1 | 1 | 1 | 1.839 | 2 read 1 (quiet), 218 read 219 (quiet), 253 read 254 (quiet), 2 read 1 (rise:az), 2 read 1 (fall:low), 2 read 1 (rise:high), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 8 | 1 | 1 | 0 | 1.758 | 37 read 38 (quiet), 218 read 219 (quiet), 253 read 254 (quiet), 2 read 3 (fall:az), 2 read 3 (rise:high), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 9 | 1 | 1 | 1 | 1.719 | 2 read 3 (quiet), 37 read 38 (quiet), 218 read 219 (quiet), 253 read 254 (quiet), 2 read 3 (fall:az), 2 read 3 (rise:low), 2 read 3 (fall:low), 2 read 3 (rise:high), 2 read 3 (fall:high), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (fall:high) |
| 10 | 1 | 1 | 1 | 1.762 | 2 read 3 (quiet), 37 read 38 (quiet), 2 read 3 (fall:az), 2 read 3 (rise:low), 2 read 3 (fall:low), 2 read 3 (rise:high), 2 read 3 (fall:high) |
| 11 | 0 | 0 | 0 | 1.746 | none |
| 12 | 1 | 1 | 1 | 1.780 | 2 read 3 (quiet), 37 read 38 (quiet), 2 read 3 (rise:az), 2 read 3 (fall:az), 2 read 3 (rise:low), 2 read 3 (fall:low), 2 read 3 (rise:high), 2 read 3 (fall:high), 253 read 252 (rise:az) |
| 13 | 0 | 1 | 0 | 1.794 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 14 | 0 | 1 | 0 | 1.876 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 15 | 1 | 1 | 0 | 1.790 | 253 read 254 (quiet), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (fall:high) |
| 16 | 0 | 0 | 0 | 1.701 | none |
| 17 | 0 | 1 | 0 | 1.787 | 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (fall:high) |
| 18 | 0 | 0 | 0 | 1.745 | none |
| 19 | 0 | 1 | 0 | 1.750 | 253 read 254 (fall:low) |
| 20 | 0 | 1 | 0 | 1.784 | 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (fall:high) |

Runs over 1 LSB of code error or move: none. Runs that did not finish: none.

signoff sim's own summary:

```
adc_dc typical: average_power=0.0017698, power_mw=1.7698, code_error_max_lsb=0, code_move_max_lsb=1, first_code_error_lsb=0
adc_dc typical mismatch: average_power=0.0016911..0.0018756(sigma 4.69e-05), power_mw=1.6911..1.8756(sigma 0.0469), code_error_max_lsb=0..1(sigma 0.513), code_move_max_lsb=0..1(sigma 0.41), first_code_error_lsb=0..1(sigma 0.41)
row adc_dc_typical, met on the schematic: 0 LSB (at most 1) at typical
row adc_dc, met on the schematic: 0 LSB (at most 1) at typical
row adc_supply_ripple, met on the schematic: 1 LSB (at most 1) at typical
row power, met on the schematic: 1.76982 mW (at most 2.4) at typical
row adc_first_code, met on the schematic: 0 LSB (at most 1) at typical
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/adc_mismatch/runs/spec
```
