# adc_dc: simulation time on the extracted halves

adc_dc took 48.5 to 52.5 minutes a corner on one thread in CI, 52.9 minutes at typical with 82,672 time points, too slow for a mismatch record of 21 runs. Copies of the bench stopped at 4 us (reset and one and a half conversions, typical), with ngspice's `rusage all`, showed where the time goes.

| 4 us at typical | Points | Rejected | Iterations | Load (s) | Factor (s) | Run (s) |
|---|---|---|---|---|---|---|
| Sparse, as in CI | 7617 | 562 | 23014 | 129.7 | 40.5 | 212 |
| KLU | 7617 | 562 | 23014 | 110.6 | 10.2 | 154 |
| KLU, 10 ns step limit | 4886 | 598 | 17521 | 83.2 | 7.8 | 119 |
| KLU, 10 ns step limit, xtrtol 7 | 4005 | 156 | 12973 | 58.6 | 5.8 | 86 |
| KLU, device bypass | 7731 | 575 | 25164 | 80.8 | 10.1 | 125 |
| KLU, 10 ns step limit, xtrtol 7, Gear | 4267 | 286 | 14514 | 72.1 | 7.1 | 101 |

The first and fourth rows ran side by side on a quiet machine. The others ran beside a CI run and read up to 10 % slow. The circuit has 7941 equations, and device evaluation takes most of every iteration. KLU factors the matrix in a quarter of Sparse's time and takes exactly the same points and iterations.

`tran 1n` also limits the internal step to 1 ns, since ngspice takes the smaller of the print step and a fiftieth of the run. A third of the steps of CI's whole run (26,884 of 82,672) were such 1 ns steps, nearly all between the clock edges. With a 10 ns limit, truncation error sets those steps, and they grow to between 2 ns and 7 ns.

XSPICE lowers trtol from 7 to 1 when the deck holds any A device, here the logic and its bridges. The logic's inputs cross their thresholds on the clock's breakpoints and on the comparator's own steps, so `set xtrtol=7` returns the truncation tolerance of every other bench. Against a reference at trtol 1 with the 1 ns limit, the comparator input (top against vref) 0.1 ns before each of the ten strobes in the 4 us moved by at most 0.11 mV, 0.04 LSB of the 2.84 mV that one LSB makes there, and the summing node by at most 0.02 mV. Newton's tolerances (reltol 1e-3, vntol 1 uV, abstol 1 pA against the 1 uA unit current) are unchanged.

Device bypass cut the load time by a quarter but moved the comparator input by up to 0.85 mV (0.3 LSB) at the strobes and the summing node by 0.15 mV, so it is not used. Gear integration agreed with the reference within 0.02 mV but took more steps and time than the trapezoidal rule.

## Fix in use

The bench runs with `.option klu`, `set xtrtol=7` and `tran 1n $&stop_time 0 10n`. The whole bench at typical took 16.8 minutes (43,854 points, 3593 rejected, 168,760 iterations) against 52.9 minutes in CI under the load of a full run, and about 38 minutes at the cost per point of the short Sparse run beside it, a factor of 2.3 to 2.5. Every one of the 32 codes agreed with CI's run, and power_mw read 1.76982 against 1.76967.

## What remains

About 22 of the 41 steps a clock cycle are spent at the two edges of the analog clock. Each 0.2 ns ramp of vclock brings two breakpoints, and after each one ngspice cuts the step to a tenth of the step before and doubles it back over about ten steps, although the clock only drives the input bridge. A clock from a d_source at the bridge's edge times cut a whole run to 11.3 minutes (20,294 points), but d_cosim reported 70 times that XSPICE time lagged its own, and conversion 31 read 254 where CI read 253. That clock changes the bench's stimulus and is not used.
