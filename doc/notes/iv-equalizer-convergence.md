# I-V converter: the equalizer's output and dac_linearity's nodesets

With the fold equalizer's output on a net of its own, dac_linearity at fast_hot lost mismatch sample 4. Its sweeps stopped, and its operating points with node damping then failed at nine N-half words (150, 151, 166 and on), so the run gave no figures and voided the sample rows at that corner. The same deck with the earlier converter converged at every word, and solved from the previous word instead the point was healthy, with fold_b within 2 mV of fold_a.

The bench starts every word from nodesets, taken at word 127, on the nets that do not move with the word. The equalizer's output is the converter's highest-impedance bias node and had none. It now carries the name pcascode, which the bench already sets, and the replica diode of the mirror side's cascode, a low-impedance node, became pcascode_replica. Sample 4's deck, rerun by hand with gmin and source stepping off as that bench had them, then converged at all 256 words.
