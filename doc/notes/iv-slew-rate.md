# I-V converter: slew rate and summing node excursion

The first cut had a 60 uA tail, 50 uA fold sources and two 0.4 pF Miller capacitors. A 255 uA step from an ideal current source on a 1.5 pF summing node (slow_hot) pulled the summing node 250 mV to 480 mV away from vref, and the output slewed at about 100 V/us. The first stage slewed at 60 uA over 0.8 pF, and the fold sources were smaller than the tail, so the side that took the whole tail lost its cascode.

The fix splits the tail into two 40 uA halves joined by a 4 kOhm res_high_po_0p35, which degenerates the pair without bias current through it. The first stage then gives 80 uA for a low gm, the fold sources carry 80 uA each, and the Miller capacitors are 0.13 pF each. The feedback capacitor came down from 1.6 pF to 1.25 pF because R Cf was 6.3 ns at slow_hot and set the settling time alone (38 ns in that run). With the real DAC halves dac_step then settled in 29 ns at slow_hot.

The summing node still leaves vref by 180 mV (typical) to 210 mV (slow_hot) in that ideal-step run, and by 161 mV (typical) to 172 mV (slow_hot) in dac_step with the real DAC halves, bias and sample-and-hold, against the 100 mV target in the I-V converter table of the architecture (Budgets). The excursion is set by the amplifier's gain-bandwidth rather than its slew rate: for a step I the node moves by about I / (2 pi GBW Cf), so 100 mV would need a gain-bandwidth near 300 MHz, which the phase margin at fast_cold does not allow. Slower current edges do not help (a 2 ns ramp in place of 0.2 ns took 8 mV off), and an lvt bypass across the degeneration resistor, meant to raise gm for large inputs, changed it by under 1 mV. Meeting 100 mV needs a class-AB input stage.
