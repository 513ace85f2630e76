# Bias: full-scale step through the P-to-N replica

dac_step at typical, on the schematic with the new halves and bias, needed 52 ns to settle after the rising step (word 0 to 255) against the specification's 45 ns, and 22 ns with the first cut's halves. The output overshot by 2 mV at 40 ns and came back over about 100 ns.

At the step the P half's divider gates, 16 devices of 32 um2 on vb, kick vbp by 1.3 mV when its segment node moves. The P half carries no current after the step, but vbp also sets the P replica, whose current feeds the N diode, and vbn followed by up to 0.9 mV with a lag. With the N sources near a gm/I of 7 that is 0.6 % of the N half's 127 units. Holding either the P half's vb or the N half's vb at an ideal source brought the step to 21 ns.

The replica's gates now see vbp through a res_high_po filter. Since the gates carry no current, the replica's DC level is unchanged, and the replica's gate capacitance sits against vdd, so the supply ripple still reaches the gates.

The first filter, about 50 kOhm with 15 pF of decoupling to vdd besides the replica's own 45 pF of gates, settled dac_step in 36.9 ns at slow_hot, but bias_startup then read 11.0 us at typical, 11.7 us at slow_hot and 10.3 us at fast_hot against the specification's 10 us: the N half reached 1 % of its current 4 us to 4.5 us after the P half, the time the filter took to follow vbp. A dev copy of bias_startup at slow_hot with the filter shorted read 5.7 us. The filter is now about 20 kOhm with 4 pF of decoupling: bias_startup read 7.4 us at typical, 8.4 us at slow_hot, 7.1 us at slow_cold, 6.4 us at fast_cold and 7.6 us at fast_hot, and dac_step settled in 32.2 ns at typical, 37.2 ns at slow_hot, 23.8 ns at slow_cold, 27.3 ns at fast_cold and 29.8 ns at fast_hot.

With eight replica copies (doc/notes/bias-reference-copies.md) the replica's gates carry about 90 pF, and the filter is about 10 kOhm, for the same time constant. On the schematic halves with the I-V converter's fold equalizer, bias_startup then read 9.29 us at typical, 9.80 us at slow_hot, 8.11 us at slow_cold, 7.94 us at fast_cold and 8.78 us at fast_hot, the N half still last, and dac_step settled in 33.5, 39.0, 23.8, 28.5 and 30.7 ns (`signoff sim` of each corner, 25 Dec 2026).
