# CI run time: solvers of the shorter benches

A clean-clone `.ci/run` on commit c143e19 (empty HOME, eight cores) exited 0 in 31 min 18 s of wall time and 230 CPU-minutes, over the 30 minutes aimed at. The same benches had taken 27 min 2 s and 198 CPU-minutes on commit 2dc5215 on another machine of this kind, so the run is bound by its CPU-minutes and by the machine's speed. All eight cores were busy from the first minute to the 28th.

| Bench | Runs | CPU-minutes on c143e19 |
|---|---|---|
| adc_dc | 5 | 112.8 |
| dac_linearity | 25 | 54.7 |
| comparator_noise | 5 | 15.6 |
| comparator_decision | 5 | 14.5 |
| bias_startup | 5 | 10.2 |
| dac_step | 5 | 5.9 |
| logic_flow | 1 | 3.4 |
| the rest | 27 | 10.6 |

The minutes are each run folder's first to last file time, one thread a run.

## What was tried

Each bench was run alone at typical with `signoff sim`, with Sparse and with KLU, and compared figure by figure.

| Bench | Sparse (s) | KLU (s) | Figures |
|---|---|---|---|
| dac_linearity, typical | 106 | 69 | the same to the last digit printed |
| dac_linearity, fast_cold (7 words stepped in both) | 204 | 155 | the same |
| comparator_decision, typical (run beside five others on a loaded machine) | 577 | 397 | the same |
| bias_startup, typical (run beside five others on a loaded machine) | 410 | 291 | the same to 0.1 ns |
| comparator_noise, typical | 183 | 148 | the same |

dac_linearity with KLU for the whole deck stayed over six minutes in its transient start point, which Sparse solves in about ten seconds. With KLU for the 256-word sweeps alone, as in the table, a clean-clone `.ci/run` on commit 9a24d25 took 24 min 49 s and 184 CPU-minutes, but dac_linearity lost Newton's iteration at slow_cold: 17 words fell back to gmin stepping, and the 18th failed gmin and source stepping, so the run gave no figures and dac_inl, dac_saturation_margin and dac_gain_error failed there. Mismatch sample 19 also stepped at 47 words and sample 7 at 8, where Sparse had solved every word of both directly. Both solvers take the same Newton steps in exact arithmetic but round differently, and near a fine select's flip, where a word that continues from the last one is marginal, that is likely enough to decide whether it converges. dac_linearity keeps Sparse. comparator_noise cannot run .noise with KLU, so its noise analyses switch back to Sparse and only the bisection's operating points use KLU. With `noopiter` as well, comparator_noise took 127 s with the same figures; it is not used, since it changes the path to each operating point of a deck with latches and was run at one corner only.

Two sweeps in place of comparator_noise's bisection (a coarse sweep of the top plate and a fine one across its bracket, on the bisection's own grid) fell back to gmin stepping 30 times before the first of its three words was done, against 27 times in the bisection's whole run, as the deck's comment had said. They were dropped.

The same run gave every other figure of the earlier CI runs exactly, except bias_startup at fast_hot, 5.287 us against 5.277 us.

## Fix in use

comparator_decision, bias_startup and the operating points of comparator_noise use KLU. At the CPU-minutes above this saves about 10 of 230.

## After the repairs of the drawn DAC's review

The clean-clone `.ci/run` on commit d5a37c9 (empty HOME, eight cores) exited 0 in 36 min 25 s and 272 CPU-minutes, against 26 min 41 s and 195 CPU-minutes on 78838d8 before the repairs. The minutes a bench, counted as above:

| Bench | Runs | CPU-minutes on d5a37c9 |
|---|---|---|
| adc_dc | 5 | 132.0 |
| dac_linearity | 25 | 59.7 |
| comparator_decision | 5 | 16.8 |
| comparator_noise | 5 | 14.0 |
| bias_startup | 5 | 11.8 |
| dac_step | 5 | 10.7 |
| dac_rail | 5 | 4.3 |
| dac_psrr | 5 | 4.3 |
| the rest | 24 | 13.0 |

adc_dc's runs take 24.6 to 29.4 minutes each, against 17.6 to 21.6 on 78838d8; the repaired circuit adds the comparator's output buffers and latch-tail reset, the dump level's follower and the filtered cascode lines, and no cause beyond the added nodes has been measured. The clean-clone run on 1b313ee, which changed only documents and the pending list's text, gave the same figures in 28 min 36 s and 216 CPU-minutes on the same machine, so the wall time swings by a quarter with the machine's speed. Since the slower run missed the 30 minutes aimed at, the item stays open in signoff/pending (ci_time).

## With the model bench

The clean-clone `.ci/run` on commit f227c63 (empty HOME, eight cores), the first with the model bench and its planted fault, exited 0 in 43 min 42 s and 279 CPU-minutes. Counted as above:

| Bench | Runs | CPU-minutes on f227c63 |
|---|---|---|
| adc_dc | 5 | 108.9 |
| dac_linearity | 25 | 49.5 |
| model | 5 | 23.0 |
| model, planted fault layout_centroid_entry | 5 | 19.6 |
| comparator_decision | 5 | 16.1 |
| comparator_noise | 5 | 13.5 |
| bias_startup | 5 | 12.8 |
| dac_step | 5 | 10.4 |
| the rest of skasegadc, its other two faults among them | 40 | 25.0 |

Every row had finished 33.2 minutes into the run. The faults followed, and signoff ran the five model benches of the model's fault two at a time: 3.0 to 6.0 minutes each, from minute 33.3 to 43.3. The model bench spends most of its time in its 256-word transistor sweep (2 min 25 s at typical, 4 min 21 s at fast_cold, which steps gmin 7 times as dac_linearity does); KLU for that sweep stepped gmin 16 times within its first 2.7 minutes at slow_cold and was dropped.

A second clean-clone run on commit 243ae54, which changed only documents, the model's parameter files and its records, gave the same figures and outcomes in 47 min 1 s and 294 CPU-minutes on the same machine. A third, on db1ab2b (the model bench's compile step and level reader shared with the records and dac_linearity), gave them in 48 min 26 s and 306 CPU-minutes.

## With the model's level sweep as a bench of its own

The model's 256-word transistor sweep is now the bench model_levels, and the model bench keeps its element runs and the sine, so the planted fault aimed at model_sndr reruns only the latter. The clean-clone `.ci/run` on commit e5dd7ac (empty HOME, eight cores) exited 0 in 30 min 28 s and 223 CPU-minutes (user and system time of the whole run). Counted as above:

| Bench | Runs | CPU-minutes on e5dd7ac |
|---|---|---|
| adc_dc | 5 | 103.0 |
| dac_linearity | 25 | 45.6 |
| model_levels | 5 | 26.6 |
| comparator_decision | 5 | 9.4 |
| comparator_noise | 5 | 8.0 |
| bias_startup | 5 | 7.1 |
| dac_step (with dac_settling_slow_hot_high_supply's run at 1.98 V) | 6 | 6.5 |
| model | 5 | 5.7 |
| the rest of skasegadc | 34 | 11.5 |

The rows ran for 28.6 minutes, and the three faults of skasegadc took 95 s after them; the model's fault ran its five model benches two at a time in 1.5 minutes. model_levels took 2.5 minutes at typical and 8.2 minutes at fast_cold, whose sweep steps gmin as dac_linearity does. The run is still over the plan's 200 CPU-minutes, and adc_dc's runs of 19.4 to 22.3 minutes each remain its floor. A second clean-clone run on 78392a6, which changed only the datasheet generator, its tests and documents, gave every figure and outcome again in 34 min 0 s and 245 CPU-minutes.
