# I-V converter: pmos cascode headroom when fast and hot

At the crossing of fast process, 85 C and 1.62 V, the output pmos (80 um, lvt) needed only 0.31 V of source-gate voltage, so its gate sat at 1.31 V, 50 mV under the fold node. The pmos cascode of the output branch was in triode, the loop's DC gain fell, and the summing node sat 40 mV to 70 mV above vref. In dac_step at that crossing the output settled to 1.5 LSB in 12 ns and then needed 46 ns for 0.5 LSB.

The output pmos is now 30 um with its replica scaled to match (0.42 V at the crossing), and the cascode gate diode was widened from 1 um to 2 um so that the fold sources give up some of their drop to the cascode. The cascode now has 0.12 V at that crossing and 0.37 V at slow_cold, and the summing node moves 22 mV over the whole output range there. A 3 um diode gave the cascode more room but cost 3 dB of supply rejection at slow_hot, because the fold sources then sat near the edge of saturation. dac_step at that crossing now settles in 31 ns (the falling step, 20 ns rising). The operating point was checked at the crossing and at every corner with the converter's own bench.
