# The converter over mismatch

Written by `make adc-mismatch` (measure/adc_mismatch.py), which runs adc_dc at typical with `signoff sim` over its nominal run and 20 mismatch samples of signoff's fixed seeds, on the netlists that signoff/skasegadc.toml names. Each row is one run: the worst code error of the eight quiet conversions, the worst move of the four ripple inputs against their quiet codes, the first valid code's error, the supply power, and every conversion that read another code. The last line of signoff sim's summary below names the blocks that ran as schematics; the others ran from their extracted layout. Started 2026-12-26 06:06 UTC; signoff sim exited with 0.

| Sample | Code error (LSB) | Move (LSB) | First code (LSB) | Power (mW) | Conversions off |
|---|---|---|---|---|---|
| nominal | 0 | 0 | 0 | 1.776 | none |
| 1 | 1 | 1 | 0 | 1.765 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 2 | 1 | 0 | 0 | 1.786 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 3 | 0 | 0 | 0 | 1.755 | none |
| 4 | 1 | 1 | 1 | 1.769 | 2 read 1 (quiet), 218 read 219 (quiet), 253 read 254 (quiet), 2 read 1 (rise:az), 2 read 1 (rise:low), 2 read 1 (fall:low), 2 read 1 (rise:high), 2 read 1 (fall:high), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 5 | 0 | 1 | 0 | 1.785 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 6 | 1 | 1 | 0 | 1.748 | 218 read 219 (quiet), 253 read 254 (fall:az), 253 read 254 (fall:low), 253 read 254 (fall:high) |
| 7 | 1 | 0 | 0 | 1.798 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 8 | 1 | 0 | 0 | 1.826 | 218 read 219 (quiet), 253 read 254 (quiet), 253 read 254 (rise:az), 253 read 254 (fall:az), 253 read 254 (rise:low), 253 read 254 (fall:low), 253 read 254 (rise:high), 253 read 254 (fall:high) |
| 9 | 0 | 0 | 0 | 1.757 | none |
| 10 | 0 | 0 | 0 | 1.741 | none |
| 11 | 0 | 1 | 0 | 1.763 | 2 read 3 (fall:az), 2 read 3 (rise:high) |
| 12 | 1 | 1 | 1 | 1.730 | 2 read 3 (quiet), 37 read 38 (quiet), 2 read 3 (fall:az), 2 read 3 (rise:low), 2 read 3 (rise:high) |
| 13 | 0 | 0 | 0 | 1.744 | none |
| 14 | 0 | 1 | 0 | 1.767 | 2 read 1 (fall:low) |
| 15 | 0 | 0 | 0 | 1.835 | none |
| 16 | 0 | 0 | 0 | 1.730 | none |
| 17 | 0 | 0 | 0 | 1.795 | none |
| 18 | 0 | 0 | 0 | 1.793 | none |
| 19 | 0 | 1 | 0 | 1.817 | 253 read 254 (fall:az), 253 read 254 (fall:low) |
| 20 | 0 | 0 | 0 | 1.798 | none |

Runs over 1 LSB of code error or move: none. Runs that did not finish: none.

signoff sim's own summary:

```
adc_dc typical: average_power=0.001776, power_mw=1.776, code_error_max_lsb=0, code_move_max_lsb=0, first_code_error_lsb=0
adc_dc typical mismatch: average_power=0.0017296..0.0018347(sigma 3.07e-05), power_mw=1.7296..1.8347(sigma 0.0307), code_error_max_lsb=0..1(sigma 0.489), code_move_max_lsb=0..1(sigma 0.503), first_code_error_lsb=0..1(sigma 0.308)
row adc_dc_typical, met on the schematic: 0 LSB (at most 1) at typical
row adc_dc, met on the schematic: 0 LSB (at most 1) at typical
row adc_supply_ripple, met on the schematic: 0 LSB (at most 1) at typical
row power, met on the schematic: 1.776 mW (at most 2.4) at typical
row adc_first_code, met on the schematic: 0 LSB (at most 1) at typical
Not a sign-off. Schematic of bias, iv_converter, sample_hold, comparator; runs in build/adc_mismatch/runs/spec
```
