# Bias: composite mirror reference

The P mirror reference and the replica PMOS were first drawn as nine coarse-source devices, three in series by three in parallel, to reach the area that the gain line of the budget asks for at the same W/L. At typical, on the schematic, the composite carried 5.33 uA a string (16.0 uA in all) while each 16-unit source at the same vbp carried 16.64 uA, so every DAC level at the outer codes sat 4 % high. The stacked devices run their lower members in triode and do not behave as one device of three times the length.

The reference, the replica and the N diode are now single devices equal to a coarse source, with the same cascode. The same operating-point run then put code 5 within 0.2 LSB of its ideal level. The price is matching: each of the three devices has about 0.24 % sigma, against the 0.2 % rms that the budget gives the whole gain line (see the pending rows of the final report).
