# DAC halves: settling on the extracted P half, segment handover

With both halves in the converter's configuration taken from their extraction, dac_step's down-step (word 255 to 0, the P half turning on) settled in 43.4 ns at typical and 49.6 ns at slow_hot, against 31.2 ns and 39.0 ns with the schematic halves and 45 ns allowed. The up-step was unchanged.

A copy of dac_step that saved the P half's inner nets showed the segment node. At word 255 source 0 feeds the divider; at word 0 source 0 goes to sum and source 7 takes over the divider. Every switch driver turned its switch on fast and off slowly, so that a source's current never stops. For source 0 that joined the segment node to sum through its out and seg switches, and for source 7 it joined the segment node to the dump path, for about 2 ns. The segment node, held only by the divider's 16 uA, fell from 1.40 V to 1.02 V and then climbed back at that current. On the extracted half it recovered about twice as slowly (26 mV under its final value at 130 ns against 12 mV on the schematic).

Two things made the extracted half slower. Its schematic listed the divider units, the sources' cascodes and the switches as single wide devices, while the layout draws them as fingers (4 um divider fingers, 20 um cascode fingers, 8 um switch fingers in the P half); the kit's models give the narrow fingers other currents and capacitances, and the segment node sat 7.7 mV lower. With the extracted devices and no wiring capacitance the step took 38.4 ns, with the wiring 43.5 ns. The wiring added about 100 fF to the segment node and 25 fF to 46 fF to each leg, which had no estimate.

The fix has three parts. The seg switch of every coarse source has a driver of its own that works the other way round: strong to open, weak to close, so the segment node is never joined to sum or the dump path, and a tap left briefly open rises by a few tens of millivolts at most. The halves' schematics, the bias's mirror reference and its P-to-N replica now list every device finger by finger, as drawn, so schematic and extraction agree. The wire loads in the halves' schematics are the extracted ones. On the extracted halves dac_step now settles in 34.2 ns at typical and 29.8 ns at slow_hot (up-steps 20.9 ns and 20.6 ns), runs of 25 Dec 2026 with `signoff sim signoff/skasegadc.toml dac_step`.
