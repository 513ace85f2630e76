# DAC: N source below saturation

The first dac_linearity run at typical, on the schematic, printed sat_margin_min_mv = -14 for every N coarse source. vbnc was made by a w=1 l=1.5 diode at 10 uA and left the source with 0.25 V across it, under its vdsat. The diode became l=3, which raises vbnc by about 0.1 V, and the N divider units became w=8 l=1 so that their lower vgs keeps the cascode saturated in the segment path. The next typical run printed 110 mV for the N sources.
