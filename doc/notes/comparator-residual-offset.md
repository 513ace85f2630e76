# Comparator: random residual offset

The auto-zero stores the preamplifier's own offset on the top plate, but the second stage's offset and the latch's offset remain, divided by the gain in front of them. With a second stage of w=4 l=0.5 and latch inputs of w=1.5 l=0.3, six mismatch samples of the threshold search gave a residual offset of 0.24 mV rms (typical corner, schematic, dev stand-ins for vnamp and the DAC output), 0.71 mV at 3 sigma against the 0.47 mV (0.15 LSB) that the budget gives to latch offset over preamplifier gain. Twenty samples of the operating point put 0.14 mV rms of it in the second stage.

The second stage is now w=8 l=1 with w=4 l=1 loads, the latch inputs w=4 l=0.5 and the latch's nfet pair w=2 l=0.5. The same six samples give 0.13 mV rms, about 0.39 mV at 3 sigma. Six samples bound the spread only loosely.
