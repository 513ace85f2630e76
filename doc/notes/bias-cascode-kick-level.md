# Bias: level of the cascode kick

With the DAC halves extracted, bias_startup read 9.56 us at typical and 10.07 us at slow_hot against the specification's 10 us, and the N half reached 1 % of its current about 4.5 us after the P half. A copy of the bench that runs word 255 alone and saves the bias nodes (typical) showed why. The kick device pulled vbpc to vss for as long as the kick node was high, so vbpc sat at 0.04 V from 2.5 us to 3 us. Once the kick ended, vbpc climbed back to 1.09 V at about 0.2 V/us, because the vbpc replica charges the P cascode gates with only the 2 uA by which its four P fingers exceed its three N fingers. Until vbpc arrived, near 9 us, the P replica's sources ran at the wrong drain voltage and vbn sat 3 mV low, 2 % of the N half's current. The replica filter was not the cause: replica_gate followed vbp within 1 mV by 5 us.

The kick device on vbpc now ties vbpc to vbp (nfet w=1 l=1) instead of pulling it to vss, so vbpc leaves the kick near 1.1 V rather than near 0 V. A second device on the kick node ties vbnc to vbpc, so vbnc, whose feed conducts only once vbp has fallen, starts near its final level too and vbn does not overshoot. The first try with the tie alone at the old size (w=0.42 l=4) left vbpc near vdd until 4 us and read 13.2 us, and a stronger tie without the vbnc device (w=2 l=1, or an lvt device) let vbn overshoot and pull vbpc back down through its sink, reading 8.5 us and 7.9 us. The sizes of the mirror reference, the replica banks and their cascodes are unchanged, and all three kick devices are off in normal operation.

`signoff sim` of each case on the extracted halves then gave the figures below. Because the kick devices are off once the reference runs, bias_loop and dac_step did not move, dac_psrr lost at most 0.03 dB, and dac_linearity's least saturation margin moved by at most 0.7 mV (slow_hot) and its gain error by less than 0.0001 LSB.

| bias_startup | before (us) | after (us) |
|---|---|---|
| typical | 9.56 | 5.51 |
| slow_hot | 10.07 | 5.50 |
| slow_cold | 8.30 | 6.33 |
| fast_cold | 8.26 | 5.01 |
| fast_hot | 8.96 | 5.28 |
| typical, 1.98 V, 85 C | 10.67 | 5.01 |
| typical, 1.62 V, 85 C | 9.56 | 5.46 |
