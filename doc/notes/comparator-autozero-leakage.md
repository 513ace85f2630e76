# Comparator: top plate droop through the auto-zero switch

With a single lvt transmission gate as the auto-zero switch, a trial that put the top plate 0.37 V below its trip point drove the preamplifier output to vdd. The switch's pfet then had its source at vdd and its gate at vdd, and its subthreshold current (about 2.4 nA) moved the top plate by 1.7 mV in 700 ns at typical and 1.1 mV at slow_hot (droop dev bench, top plate held off its trip point for one conversion, schematic). The budget for sampling error and droop is 0.05 LSB (0.16 mV).

The switch is now two gates in series, and a third gate holds the middle node at refin while az is low. The gate next to the top plate then sees less than 0.4 V across it and at least 0.3 V of reverse gate drive, and the same bench gives under 2 uV at typical and slow_hot. The clamp is driven from the delayed reference-switch signal, so it closes only after the top switch has opened.
