# Model: choice of the planted circuit fault

The planted circuit fault must move a model figure. The first candidate ended the second string of the I-V converter's feedback resistor on out instead of sum, which doubles the transresistance. In a copy of the project at typical (26 Dec 2026, extracted halves) the model bench still read 0.055 LSB of model agreement and 43.1 dB of SNDR: the model takes each half's transresistance from its own full-scale element run, so it follows a gain error, and at 1.8 V the doubled swing stays linear. The slip was dropped.

A slip that the model must carry into its figures is one in the DAC's elements. In the planted fault tests/faults/layout_centroid_entry.patch, one entry of the coarse sources' common-centroid table in layout/dac_layout.py names source 6 where source 0 belongs, so in both drawn halves source 0 has three units and source 6 five. The element runs measure both as drawn. The typical parameter file with sources 0 and 6 of both halves scaled by 0.75 and 1.25 gave 30.7 dB in the model, the lowest of the 56 ways in which one entry can name another source; the highest was 39.0 dB (source 1 named for source 0). The same row's last entry naming source 5 for source 4, tried first in a copy of the project at typical, gave 38.3 dB, too near the limit to serve. The fault runs model_sndr at every corner.
