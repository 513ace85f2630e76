# I-V converter: the output branch's stack at fast_hot

At fast_hot and 1.605 V the first cut's summing node sat 25 mV to 31 mV above vref and moved by 21 mV over the DAC's range, which dac_linearity read as gain errors of -2.7 LSB (P half) and -4.6 LSB (N half). The output pmos (lvt, l=0.35) has a threshold of only 0.12 V there and needs 0.39 V to 0.53 V of vsg, and the fold source and pmos cascode of the output branch share that voltage. With a vdsat of 0.33 V for the fold source (w=4 l=1) and 0.38 V for the cascode (w=12 l=0.5), both were in triode at every word.

The fold sources became eight lvt units of w=16 l=1 a side (vdsat 0.18 V at fast_hot), the pmos cascodes w=48 l=0.5 (0.16 V), and the pcascode gate now comes from a replica of the fold stack like the DAC's cascode biases. The output pmos went from 30 um to 40 um so that 1.3 V out keeps most of its vsd at the other corners. The floating nmos and its replica doubled in width to lower abn, whose pmos source sat in triode at slow_cold. Every m= became repeated instances.

Larger, better matched devices were tried first and failed the loop's phase margin: regular-Vt fold units of w=32 l=2 lost 20 degrees at typical, sink units of w=8 l=2 lost 11 and an input pair of w=40 l=1 lost 5 (iv_loop copies, typical). Tail devices of w=16 l=4 carried 1.7 times a vnamp unit's current and starved the output branch; the tails are now w=9.3 l=4, within 7 % of a unit at every corner. With the Miller capacitors at 9 um by 9 um, iv_loop gave 58.0 degrees at fast_hot, 61.2 at fast_cold and 64.1 at typical (dev copies).

The trade is not closed at fast_hot. At 1.605 V the output-branch cascode keeps -10 mV at word 0 and the output pmos is 66 mV into triode at word 255, and the summing node still moves by 4.2 mV over the range there (0.8 mV to 1.3 mV at the other corners). A fold stack placed further from saturation improves the converter's own supply rejection, 45.9 dB against 39.4 dB at slow_hot and mid-scale, but takes the cascode further into triode at fast_hot. The converter's own rejection at slow_hot is 39.4 dB at mid-scale against 53.3 dB for the first cut.

The summing node's movement over the range was later traced to the output cascode's DIBL at these low fold margins, and the output side's cascode now takes its gate from the fold equalizer, the mirror side's from the replica, now named pcascode_replica (doc/notes/iv-fold-equalizer.md).
