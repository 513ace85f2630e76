# DAC: divider legs on the dump side

dac_linearity at slow_cold, on the schematic with a stand-in I-V converter, gave a DNL of -0.35 LSB at every step from f = 8 to f = 7 of the P half and an INL of 0.66 LSB. The fine dump switches had their gates at vss, so each dumped divider leg sat one lvt threshold above ground (0.65 V to 0.77 V) while a leg on sum sat at 0.93 V. With the divider only just saturated at slow_cold, a dumped unit carried 1.33 uA against 1.05 uA for a unit on sum.

Two changes fixed it. The fine dump switches now turn on with their gates at dump_low, a copy of vbp filtered by 200 kOhm and 2 pF, so a dumped leg sits within 0.03 V of a leg on sum. The P coarse source went from w=40 to w=80 at l=8, which lowers its vsg by 0.1 V, raises vbp and with it the segment node that the divider gates set, and keeps 1.04 % unit matching. An operating point at slow_cold then showed the divider units within 2.5 % of each other between the two states.
