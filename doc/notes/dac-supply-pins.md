# DAC: supply between the bias and the halves

Every bench joined all blocks at one ideal vdd and vss. The P sources run near a gm/I of 16, so 1 mV between the bias's reference bank and the P half moves the P current by 1.6 %, about 2 LSB near word 0; the N sources near 6.5 give 0.8 LSB a mV near word 255. The converter draws about 1 mA, so 1 Ohm of strap that the I-V converter's and the comparator's currents share between the bank and a half is enough to miss a code.

adc_core now has two supply pins of its own, vdd_mirror and vss_mirror. The bias cell (reference bank, replica, cascode generators and amplifier) sits on both, the P half on vdd_mirror and vss, the N half on vdd and vss_mirror. The bank and the sources it mirrors then meet the supply on one node that no other block's current uses, and a drop in that node's own strap moves both alike. The P half's dumped current returns to vss and the N half's to vdd, which the I-V converter, the comparator and the sample-and-hold share. The pins join the supply at the pads by straps of their own.

dac_rail puts 1 Ohm in each of the four straps, with every block's current flowing, and compares the levels at words 0, 127, 128 and 255 with the same run at 1 uOhm. In the clean-clone CI run on d5a37c9 (26 Dec 2026, extracted halves) the worst change is 0.061, 0.053, 0.073, 0.072 and 0.069 LSB at typical, slow_hot, slow_cold, fast_cold and fast_hot, always at word 0 or 255, with drops of 0.36 mV to 0.64 mV in the straps. Run with vdd_mirror and vss_mirror joined to vdd and vss behind their straps (a copy of the bench, typical) it is 0.14 LSB; that wiring has no drop between the bank and the halves, and the review's case of 1 mV between them alone is the 2 LSB above.
