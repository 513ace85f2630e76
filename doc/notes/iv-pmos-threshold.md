# I-V converter: pfet_01v8 threshold

The first cut of the I-V converter used pfet_01v8 for the fold sources, the cascodes and the class-AB bias stacks. At typical the pmos class-AB stack (output replica over floating replica) collapsed to 4 mV above vss, and the pmos unit diode took 1.26 V of source-gate voltage at 10 uA (1.33 V at slow_cold). A w=4 l=1 pfet_01v8 needs that much at this current, so two gate-source drops in series do not fit under 1.62 V.

Every pmos of the cell is now pfet_01v8_lvt, which takes 0.75 V (typical) to 0.89 V (slow_cold) in the same unit. The stack's sink then sits at 0.27 V at slow_cold, with the replica and floating pmos widened to 16 um and 32 um to keep it there. The operating point was checked with a bench of its own at typical and slow_cold.
