# DAC: the full-scale step's tail on the mirror lines

dac_step used to take each final value 93.75 ns after its step and measure settling against it, while the output was itself still moving. It now judges each step against the second word's DC level (an operating point at that word): a lone step in each direction, each from the first word's operating point, and the former back-to-back sequence. Judged so, the drawn DAC missed the specification's settling row. At slow_hot the lone 255 to 0 step needed 47.8 ns to come within 0.5 LSB and was still 0.29 LSB off at 93.75 ns; at typical it was 0.27 LSB off there, and the 0 to 255 step 0.16 LSB (`signoff sim ... dac_step`, extracted halves, 26 Dec 2026, before the changes below).

Runs of a copy of the bench at typical that held one line at a time at its DC level with an ideal source showed three causes, all of them kicks on the mirror lines that recovered over 100 ns to 1 us:

- The halves' switches kick the cascode lines at every step (vbpc by 2 mV to 3 mV, vbnc by 3 mV to 4.5 mV). These lines also biased the reference bank's and the replica's cascodes, whose sources sit only 60 mV to 120 mV above their vdsat, so the kick changed both currents for as long as the bias loop and the replica's 1 us gate filter took to restore them. vbn moved by 0.2 mV, which is the 0.16 LSB of the step to word 255 (0.8 LSB a mV). With the P half's vbpc held, the step to word 255 came within 0.06 LSB.
- A P coarse source's drain (the cascode's source) moves with the path that its tap takes: with the dump gates at vss a dumped tap rested at 0.58 V, a tap on sum at 0.91 V and the segment's at 1.40 V, and the drain followed by 4 mV to 12 mV. Through the sources' gate-drain and wiring capacitance (about 1 pF against the line's 135 pF) a full-scale step moved vbp by 0.1 mV to 0.16 mV, 0.2 LSB to 0.3 LSB on the P half at its gm/I near 16.
- The P divider's gates sat on vbp and kicked it when the segment node moved.

The fixes, in the order they were tried at typical (residue of the lone 255 to 0 step at 93.75 ns):

| Change | Residue (LSB) |
|---|---|
| none | 0.27 |
| P divider's gates on dump_low, the filtered copy of vb that the fine dump drivers already used | 0.14 |
| and the halves' cascode lines from a generator of their own, apart from those of the bank and the replica | 0.16 (step to 255: 0.02) |
| and twice the bias amplifier's tail current | 0.16 |
| and a generator of twice the strength for the halves' vbpc | 0.13 |
| P dump gates at a level from an nfet follower of vref (0.28 V to 0.32 V) | 0.07 at typical, 0.15 at fast_hot |
| P dump gates at a level from a copy of the dump switch with its source on vref, 1 uA | 0.03 |
| the same copy at 0.1 uA, w=0.42 l=1.5 | 0.11 |
| a pfet follower of vref and two diodes, three copies of the dump switch at its current density | 0.05 |
| the halves' cascode lines fed from the bank's generators through 100 kOhm instead of a generator of their own | 0.06 |
| the follower at twice the density | 0.03 |

The first row and the last six are runs of the drawn and extracted half; rows two to five edited the extracted netlist of the earlier layout in a copy of the bench. The nfet follower's level did not track the lvt switch's threshold: at fast_hot a dumped tap rested at 0.66 V. A copy of the switch with its source on vref sets the level one vsg under vref at the switch's own current density, so a dumped tap rests near 0.9 V and a source's drain no longer moves when its path changes; but its 1 uA through the reference's 100 Ohm lowered both halves' gain by 0.015 LSB, and dac_gain_error read 0.143 LSB at fast_cold. At 0.1 uA a long copy no longer matched the switch's threshold (taps at 0.73 V at typical). The level now comes from a pfet follower whose gate is vref, under two diodes, all three at the switch's current density: vref feeds a gate alone, and the level is vref plus one vsg less two. The faster bias loop did not help, since the kicks did not come from it.

A generator of their own for the halves' cascode lines left the two generators' mismatch between the bank and the P half: dac_gain_spread_p read 0.311 LSB rms over the 20 samples in CI, against 0.253. The halves' lines now see the bank's generators through about 100 kOhm of res_high_po, which carries no current, so their DC level is the bank's, and the kicks reach the bank and the replica only through a filter of about a microsecond; the spread read 0.245 LSB (`signoff sim ... dac_linearity` at typical with 20 samples). The follower ran at the diodes' density at first and left dumped taps 60 mV (typical) to 90 mV (fast_hot) under sum; at twice the density it lifts them by about 30 mV.

With all of it (the P divider on dump_low, the filtered cascode lines, the dump level from the follower and diodes) the lone steps settle in 35.3, 41.1, 23.2, 28.7 and 29.1 ns at typical, slow_hot, slow_cold, fast_cold and fast_hot, and the residue at 93.75 ns is 0.030, 0.047, 0.013, 0.040 and 0.076 LSB (`signoff sim ... dac_step`, extracted halves, 26 Dec 2026). In the back-to-back sequence the down step follows the up step by 100 ns, and its residue is 0.21 to 0.26 LSB, left from the up step; that is printed beside the lone figures as sequence_residue_lsb.
