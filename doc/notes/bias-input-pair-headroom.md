# Bias: the reference amplifier's input pair at sf, low supply, cold

`make crossings` (26 Dec 2026, extracted DAC halves) read dac_gain_error 0.352 LSB at sf, 1.62 V, -20 C with low resistors and capacitors, against the project's 0.127, and 0.130 LSB with high resistors. Both halves read low by a like amount (0.288 and 0.352 LSB), so the shared bias is the suspect. bias_loop there gives a loop gain of 28.5 dB, where every other case reads 51 to 82 dB, and the feedback node stands 1.25 mV below vref; that alone lowers both halves' currents by 0.14 %, about 0.18 LSB at full scale.

The input pair's drains sit at vbp and at its diode copy. An operating point of bias_loop's deck from that case, with node voltages and device figures printed (a copy of the deck outside the project, run once at each case), gives:

| Case | vbp (V) | tail (V) | Input vds (V) | Input vdsat (V) | Input gm/gds |
|---|---|---|---|---|---|
| sf, 1.62 V, -20 C, low resistors | 0.414 | 0.265 | 0.149 | 0.140 | 9.3 |
| sf, 1.62 V, -20 C, high resistors | 0.429 | 0.266 | 0.164 | 0.139 | 14.7 |

Cold slow NMOS raise the lvt pair's vgs to 0.635 V, which leaves its tail at 0.265 V, while the P reference sources need 1.19 V to 1.21 V of vsg at 1.62 V, which holds vbp near 0.42 V. The pair is left 10 mV to 25 mV above its vdsat, and the low resistors' larger reference current takes vbp 16 mV lower still.

Fix: not made yet (signoff/pending, gain_error_crossing). The pair needs its drains higher than vbp or its tail lower, for example a cascode or a level shift between the pair and vbp, or a PMOS input pair; any change reruns bias_loop, bias_startup, dac_psrr and dac_linearity at the five corners and the crossings.
