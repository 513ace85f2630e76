# Bias: P cascode bias over temperature

dac_linearity at slow_hot, on the schematic with the real I-V converter, printed sat_margin_min_mv = -58. The P cascode of the source in the segment state had 0.13 V across it against a vdsat of 0.19 V, while its source had 0.38 V against 0.20 V. vbpc came from a small lvt diode (w=1 l=1) at the fixed 10 uA of a vnamp device. That diode runs in strong inversion, so its vsg rose with temperature while the cascode's fell, and the split between source and cascode moved by 0.1 V from slow_cold to slow_hot.

vbpc is now made by an lvt diode near the cascode's current density (w=25 l=1 at 10 uA, against w=40 at 16 uA) in series with a res_high_po drop of about 35 kOhm, and the cascodes went from w=20 to w=40 to lower their vdsat. Operating points with the real cells then gave the P source 0.21 V (vdsat 0.19 V) at slow_cold and 0.32 V at slow_hot, with the segment-state cascode 0.17 V over a vdsat of 0.13 V at slow_hot. The residual spread comes from the fixed diode current against a unit current that follows the resistor corner, and it leaves about 20 mV at the tightest point.
