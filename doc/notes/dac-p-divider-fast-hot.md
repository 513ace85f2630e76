# DAC: P divider in triode at fast_hot

dac_psrr at fast_hot read 18.0 dB at word 0 on the first cut. Operating points of both halves, the bias and the I-V converter at fast_hot and 1.605 V (the supply ripple's low half) showed the P divider legs at 0.084 V of vsd against a vdsat of 0.21 V at word 0, so the legs on sum were deep in triode, while the coarse sources kept 27 mV of margin.

The divider's gates sit on vb, so the segment node sits one divider vsg above vb, and vb sits one source vsg under vdd. What is left for source, cascode and switch in the segment path is the difference of the two vsg, a regular pfet's against an lvt pfet's. At fast_hot that difference was 0.62 V, against 0.48 V at slow_cold, because the lvt pfet's threshold falls furthest at ff and 85 C (0.40 V against 0.77 V at slow_cold for the divider unit, 0.97 V against 1.14 V for the source). The segment node then fell to 0.98 V, under the 0.94 V leg plus a vdsat. No setting of the cascode bias can help, since the divider's headroom is set by vb alone.

The P coarse source went from w=80 l=8 (W/L 10) to w=320 l=4 (W/L 80, 1280 um2), near weak inversion, which lowers its vsg by about 0.2 V at fast_hot and 0.15 V at slow_cold. Its cascode went from w=40 to w=80 at l=1 for a lower vdsat, and the half-unit kept the coarse density (w=10 l=4, cascode w=2.5). A sweep of an ideal cascode gate with the real halves then found at least 45 mV for every source, cascode, divider leg and half-unit at fast_hot and at slow_cold. With the cascode biases of the bias cell (doc/notes/bias-cascode-replica-start-up.md) the operating points at 1.605 V (1.965 V at fast_cold) gave at least 59 mV at every corner and word tried. The price is mismatch: at a gm/I near 16 the source's current spread is about 0.27 % for its 1280 um2, near the 0.2 % of the old 640 um2 device at a gm/I of 8.6.
