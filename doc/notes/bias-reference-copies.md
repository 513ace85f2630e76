# Bias: eight reference copies and the start-up that followed

The 20 mismatch samples of dac_linearity at slow_cold (schematic, bias with four copies of a P coarse source as the mirror reference and four in the P-to-N replica) gave each half's full-scale gain error a standard deviation of 0.326 LSB (P) and 0.294 LSB (N) against the budget's 0.253 LSB, and the two halves' errors correlated by 0.68. The common part, about 0.25 LSB, is what the halves share: the mirror reference and the bias to feedback resistor ratio. The P coarse sources run near weak inversion (eight 40 um by 4 um fingers at 16 uA), where their current matches to about 0.4 % a source, so a reference of four copies carries about 0.2 % on its own.

The reference and the replica now have eight copies each, and the bias resistor is two strings of 18 units instead of 36 so that it carries the reference's 128 uA at the same 0.9 V; the feedback resistor's two strings of eight stay as they were, 2.25 times smaller. The change adds about 128 uA from the supply.

The first run of bias_startup at slow_cold after it gave 10.01 us against 10 us: vbp now carries about 300 pF of gates, and the reference amplifier's 10 uA tail slews it too slowly. The tail is now two vnamp units, 20 uA, with four load copies a side to keep them at the coarse source's current density. bias_startup at slow_cold then gave 8.10 us, and bias_loop gave 69.0 deg of phase margin at typical and 68.6 deg at slow_cold (78.5 deg at typical before), crossing over near 1.8 MHz.

On the extracted halves at typical, the 20 samples then gave 0.203 LSB for the P half (0.237 LSB before the change, same seeds) and 0.289 LSB for the N half (0.267 LSB before), and with the I-V converter's fold equalizer 0.217 and 0.262 LSB. On the schematic halves the same seeds gave 0.305 and 0.309 LSB; why the two netlists' spreads differ was not looked into. Neither half holds its row on the schematic; what is left is the halves' own: the P coarse sources near weak inversion, and the N coarse sources (eight 2 um by 10 um fingers) and the replica's N diode bank, match to about 0.4 % a source, and that stays open in signoff/pending.
