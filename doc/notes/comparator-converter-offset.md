# Comparator: share of the I-V converter's offset

The comparator's reference input moves from vref to sum when az falls, so the I-V converter's offset should cancel. The top plate, however, moves by only about 96 % of the bottom plate's step, because the preamplifier's gate, the switches and the wire add about 40 fF to the 1 pF sampling capacitor. The threshold therefore moves by 3.8 % of the converter's offset: a threshold search with a 10 mV offset on the summing node stand-in read -0.30 mV against +0.08 mV with none (typical corner, schematic, dev stand-ins).

With the converter's 5.7 mV offset at typical (functional bench with the bias cell and the I-V converter) this is about 0.22 mV, above the 0.16 mV (0.05 LSB) that the budget gives to the reference-input switch. It is not fixed. A smaller input pair would cut the parasitic but would take the vnamp tail device below its 0.3 V drain limit at slow_cold, so the better remedy is a smaller converter offset.
