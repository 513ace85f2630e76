# I-V converter: fold equalizer for the DC transfer

dac_linearity read full-scale gain errors of -0.22 LSB (P half) and -0.47 LSB (N half) at typical, and 0.49 LSB at fast_cold, against 0.127 LSB. A deck of its own, with the converter and the bias cell driven by a swept current at sum, showed the cause. At zero current sum sat 6.3 mV above vref at typical and 10.5 mV at fast_hot. Over -128 uA to 0 sum moved by 1.3 mV (0.42 LSB), over 0 to +128 uA by 0.65 mV (0.21 LSB), and at fast_hot by 3.5 mV and 2.3 mV (1.13 and 0.75 LSB). Most of the movement was odd, a loop gain of only 52 dB (typical) and 42 dB (fast_hot); the bow from a straight line was 0.34 mV and 0.59 mV.

The fold sources sit only 40 mV (typical) and 7 mV to 20 mV (fast_hot) above vdsat, so the eight units of a side have about 10 kOhm of output resistance. gate_p moves by 125 mV over the DAC's range, and through the output cascode's DIBL fold_b moved by 5 mV (typical) and 13 mV (fast_hot) while fold_a stood still. The fold currents then differed by 0.5 uA to 1.5 uA, which the degenerated input pair (about 0.26 mS) answered with millivolts at sum. The same DIBL, from the different drain voltages of the two cascodes, gave the offset.

The output branch's pmos cascode now takes its gate from a fold equalizer, a five-transistor amplifier that holds fold_b at fold_a. Equal fold voltages give equal fold currents whatever the fold sources' margin, even where the cascode leaves saturation at fast_hot. In the same deck sum now moves by at most 0.034 LSB over either half (fast_hot), its offset from vref is within 0.3 mV and the output leaves a straight line by at most 0.014 mV, at all five corners. dac_linearity gives 0.059 LSB at typical, 0.084 at fast_hot, 0.017 at slow_hot, 0.098 at slow_cold and 0.127 at fast_cold, where the P half reads -0.03 LSB; the 0.1 LSB by which the N half reads lower comes from outside the converter, whose own drift over that half is 0.007 LSB.

A first cut ran the equalizer on one vnamp unit. Its bandwidth then sat near the loop's crossover, and iv_loop gave 48.5 degrees at fast_hot (58.0 before). Slowing the equalizer with 0.5 pF to 1 pF from its output to vdd, alone or through a series resistor, gave 50 to 57 degrees at fast_hot. Three units, 30 uA, give 61.0 degrees at fast_hot and 69.9 to 73.3 degrees at the other corners. The gain margin falls from 16.6 to 21.4 dB to 6.1 to 8.6 dB, set by a peak of the equalizer's loop near 300 MHz. dac_step settles as before (39.0 ns against 38.8 ns at slow_hot, 30.7 ns against 30.5 ns at fast_hot), and dac_psrr reads 32.0 dB to 37.2 dB, 1.3 dB to 5.5 dB better than before, since supply ripple now reaches both fold nodes alike. The converter draws 419 uA at typical against 390 uA.
