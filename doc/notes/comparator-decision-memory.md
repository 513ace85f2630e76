# Comparator: memory of the previous decision

comparator_decision was extended with two conversions that ask for 0.5 LSB against the previous decision after a 64 LSB step: code 64 (0.7 V), where the word goes from 127 to 63, and code 191 (1.096875 V), where it goes from 127 to 191. With the comparator as it was, the code 191 conversion decided 1 again at level 191 at fast_cold, although the second stage stood 51.6 mV on the side of 0 just before the strobe. The DAC presented level 63.35 instead of 63.5 there, so the true overdrive was 0.35 LSB (comparator_decision, fast_cold, schematic comparator with the extracted DAC halves).

Two causes added up. The StrongARM outputs xa and xb drove the SR latch's nand3 gates directly. The load of a nand3 input depends on what its other inputs hold: on the side that would change the state all three nfets conduct and the output swings, so that side carries the heavier load and the lighter side wins a close race. In the failing decision db fell first, as the input said, and xa still reached the SR latch first. The tail node was the second cause. When the strobe falls, the reset edge on da and db couples through the latch input pair into the second stage. After a 64 LSB trial one side of the second stage carries almost no current, and that node was kicked to 2.6 V. The input pair then charged the tail to vdd, and the tail stayed at 1.71 V into the next decision, against 1.22 V before the first. The input pair started late in the second decision, and the load difference decided.

Each StrongARM output now drives a sky130_fd_sc_hd__buf_1 before the SR latch, so both see the same load whatever the latch holds, and a fifth reset pfet pulls the tail to vdd with da, db, xa and xb. The tail now stands at vdd before every strobe. With the buffers alone the fast_cold case already decided right (t_decision_ns 0.488). With both changes all three conversions decide right at the five corners:

| Corner | decision_errors | t_decision_ns | overdrive_down_lsb | overdrive_up_lsb |
|---|---|---|---|---|
| typical | 0 | 0.699 | 0.398 | -0.373 |
| slow_hot | 0 | 1.048 | 0.417 | -0.380 |
| slow_cold | 0 | 1.299 | 0.432 | -0.329 |
| fast_cold | 0 | 0.482 | 0.365 | -0.346 |
| fast_hot | 0 | 0.696 | 0.398 | -0.428 |

The overdrive is the input against the level that the DAC presents just before the strobe, in LSB. It comes out between 0.07 and 0.17 LSB short of 0.5 because the DAC has not yet settled 78 ns after a 64 LSB step. The worst decision time is the second decision of the code 191 conversion at slow_cold. The kick on the second stage remains: at fast_cold the starved node still reaches 2.6 V after the reset and is back near 1.34 V 30 ns later, 32 ns before the next strobe. The preamplifier output is still moving then, by 3.2 mV over the last 7.5 ns before the strobe, from the side of the previous decision; with the preamplifier's gain near 30 that is about 0.04 LSB.

The buffer adds about 0.15 ns: the slower 1 LSB decision at slow_cold takes 1.11 ns, against 0.96 ns before. The comparator as it was, run on the same bench at fast_cold, reads decision_errors 1 and t_decision_ns 16.3, since a decision that leaves dout where it was is read on a copy of dout forced across at 224 ns.

autozero_loop reads 81.42 degrees at typical and 78.11 at slow_cold, as before. comparator_noise reads 102.9 uV at typical and 128.9 uV at slow_hot, against 102.6 and 128.9 uV before. The three conversions take 3.3 to 3.8 CPU-minutes a corner in signoff sim, about one more than the single conversion from reset did.
