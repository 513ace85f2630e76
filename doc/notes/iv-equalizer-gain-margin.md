# I-V converter: gain margin set by the fold equalizer

iv_loop now reads the gain margin at every -180 degree crossing of the loop gain, and the least |1+T| above the first unity crossing (return_min_db), for words 0, 127, 128 and 255 with the sampling capacitor's top plate held at vref through 1 kOhm and left on 1 GOhm as in the trials. The converter as it stands misses the new row iv_gain_margin (at least 10 dB) everywhere. Runs of 26 Dec 2026, `signoff sim ... iv_loop --corner NAME --samples 0`, schematic converter on the extracted DAC halves:

| Corner | pm_deg | gm_db | return_min_db |
|---|---|---|---|
| typical | 70.0 | 6.2 | -6.5 |
| slow_hot | 70.4 | 6.4 | -6.3 |
| slow_cold | 71.5 | 7.5 | -5.6 |
| fast_cold | 68.5 | 5.6 | -7.1 |
| fast_hot | 57.0 | 5.3 | -7.6 |
| fs, 1.62 V, 85 C, low resistors and capacitors | 49.7 | 5.5 | -7.7 |
| fs, 1.62 V, 85 C, high resistors and capacitors | 65.3 | 8.7 | -5.0 |
| sf, 1.62 V, 85 C, low resistors and capacitors | 61.8 | 5.6 | -7.5 |
| fs, 1.98 V, -20 C, low resistors and capacitors | 69.5 | 5.5 | -7.3 |

The floating top plate sets the fast_hot phase margin (57.0 degrees at words 127 and 128, 62.1 with the plate held). At ss, 1.62 V, 85 C with low resistors and capacitors and the plate floating, a copy of the bench reads 3.1 dB of gain margin and -11.0 dB of return; `make crossings` on the circuit of 8fac414 (doc/crossings.md, 26 Dec 2026) reads 3.34 dB there.

The fold equalizer's loop sets it. pcascode drives the output cascode's gate, the cascode's source is fold_b, and fold_b drives the equalizer's input: the loop's second pole is fold_b, with the cascode's 1.2 mS against about 0.5 pF (the Miller capacitor, the fold sources' drains and the equalizer's input), so the loop crosses over near its second pole and rings near 300 MHz. Its fold_a input also carries the I-V loop's own signal, which raises the I-V loop's crossover at fs and hot to 115 MHz to 125 MHz at words 127 and 128. Without the equalizer (the cascode gate back on pcascode_replica) the same copies read 15.1 dB to 23.9 dB of gain margin and 58.9 to 70.5 degrees of phase margin (typical and the two crossings above).

Three fixes were tried, with ideal R and C in copies of iv_loop and dac_step first (typical, fast_hot, slow_hot and the two crossings above) and the second also as drawn devices through signoff sim at the five corners; none is in the cell:

| Try | Gain margin | Phase margin | dac_step settle_ns |
|---|---|---|---|
| equalizer slowed (0.5 pF to 2 pF from pcascode to pcascode_replica, w=2 or w=12 inputs), fold_a seen through 1 MOhm and 1 pF | 12.6 dB to 27 dB | 58.2 to 64 degrees at ss and fs, hot, 1.62 V | 48 ns to 58 ns at fast_hot |
| 2 kOhm and 1 pF in series from pcascode to vdd (res_high_po_0p35 l=1, MIM 22.4 um square) | 15.9 dB (fast_hot) to 20.6 dB (typical) | 50.0 degrees at fast_hot, 55.5 at fast_cold, 58.4 at typical, 50.6 at fs, hot, 1.62 V | 28.6 ns at fast_hot, 40.0 ns at slow_hot |
| the same with fold_a filtered, w=4 equalizer inputs and 10 um Miller capacitors | 17 dB to 26 dB | 56.1 to 56.6 degrees at ss and fs, hot, 1.62 V | 48.0 ns at slow_hot |

A slow equalizer leaves the output cascode to correct after each step: the fold nodes swing during the summing node's 240 mV excursion, pcascode is pushed away, and it returns with the equalizer's time constant, which dac_step reads as a tail near 1 LSB at 40 ns. Tied to pcascode_replica the kick also reaches the mirror side's cascode. The series RC keeps the equalizer fast for large steps and flattens its gain above 80 MHz at gm times 2 kOhm, under unity, so its loop no longer rings; but the I-V loop then loses the phase advance that the equalizer's feedforward gave it, and the phase margin falls to 50.0 degrees at fast_hot (the second try, iv_loop at the five corners through signoff sim). A coupling capacitor of 0.3 pF to 0.7 pF from pcascode to pcascode_replica on top of it gave back only 4 to 5 degrees (54.5 at fast_hot). Filtering fold_a's input to the equalizer removes the feedforward, but a corner near 5 MHz to 16 MHz made dac_step ring at slow_hot (46 ns), and without a filter a slow equalizer puts a -180 degree crossing near 9 MHz at 40 dB of loop gain.

What is left is a trade between the equalizer's speed, which dac_step needs, and its separation from the I-V loop's crossover, which the margins need. A fold equalization that is not in the output branch's signal path (a replica of fold_a's operating point as the reference, with the equalizer fast only against fold_b) or more phase margin in the main loop itself, so that the series RC's loss can be afforded, are the next steps.
