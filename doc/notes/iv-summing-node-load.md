# I-V converter: phase margin with the drawn halves' summing node

The I-V converter's loop was compensated with 150 fF of estimated wiring on sum in each DAC half. The drawn halves bring 73 fF (P) and 53 fF (N). With the extracted halves iv_loop read 52.1 degrees at fast_hot, words 127 and 128, with the crossover at 148 MHz against 125 MHz, under the 55 degrees required. Less capacitance on sum raises the feedback factor at high frequency, so the loop crosses over later, nearer the output stage's second pole.

The converter now carries its own load on sum, a 0.18 pF MIM capacitor to vss, which restores the summing node's capacitance near the 350 fF for which the loop was designed. On the extracted halves iv_loop reads 61.5 degrees at fast_hot and 68.5 degrees to 71.5 degrees at the other corners, and dac_step settles within 34.2 ns (runs of 25 Dec 2026, `signoff sim signoff/skasegadc.toml iv_loop dac_step`). The gain margin is 6.1 dB to 8.6 dB as before, set by the fold equalizer.
