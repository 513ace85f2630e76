# DAC layout: finger width of the sources against the bias references

adc_dc at slow_hot with both halves extracted read every code off its input, by +4 at code 2, +3 at 37, +1 at 91, +7 at 164, +16 at 218 and +2 at 253 (clipped at 255), while the schematic halves read within 1 LSB. 127 and 128 read right. The same errors came back in the ripple conversions, so the error was static.

Operating points of the two halves, the bias and the I-V converter at eleven words (0, 2, 16, 37, 91, 127, 128, 164, 218, 253 and 255) were run once with the schematic halves and once with the extracted ones. At slow_hot the extracted P half gave 3.5 % more current than the schematic at every word and the N half 14.7 % less, which is 4.4 LSB at word 0 and 18.7 LSB at word 255. The half-units, words 127 and 128, agreed exactly. At typical the gaps were 5.3 LSB and 15.9 LSB at the two ends. dac_step at typical read out_high 1.2519 V extracted against 1.3017 V on the schematic.

LVS passes because netgen merges parallel devices and compares their total width. The extracted netlist keeps the fingers as drawn: a coarse source is eight fingers of 10 um by 8 um in the P half and eight fingers of 2 um by 10 um in the N half. The mirror references in the bias (the P reference, the replica and the N diode) are single devices of 80 um and 16 um, as are the sources in the halves' schematics. The kit's models change a device's current with its finger width at the same W/L, so the mirror ratio is not one. At slow_hot and the same gate voltage, against one device of the full width, eight 10 um pfet_01v8 fingers carried 3.3 % more current, and eight 2 um nfet_01v8 fingers 14.4 % less (four 4 um fingers 6.5 % less, two 8 um fingers 0.9 % less). Levels that match in a mirror need fingers of one width on both sides, so no common-centroid drawing of the array at the same total width can restore the schematic's levels while the references stay single wide devices.

The fix is in the cells: the reference, the replica and the N diode of the bias become fingers of the drawn width (eight of 10 um by 8 um for the P devices, eight of 2 um by 10 um for the diode), with their cascodes as four fingers like the sources' cascodes (10 um in the P half, 4 um in the N half), and the halves' schematics list the sources, cascodes and divider units finger by finger. This was run on copies of the cells. With the fingered bias the extracted halves came within 0.07 LSB of the present schematic halves at each of the eleven words at slow_hot and typical, and within 0.13 LSB at fast_hot. With the halves' schematics also fingered, extracted and schematic levels agreed within 0.015 LSB at slow_hot. cells/bias.spice and the halves' schematics still carry single devices, so the extracted halves convert wrongly until those change. With the fingered bias, adc_dc at slow_hot on the extracted halves read the eight quiet inputs within 1 LSB (253 as 254) and moved by at most 1 LSB under the supply ripple. adc_dc was not run with the fix at the other corners.

The cells now carry these fingers: the sources first, then the cascodes, switches and divider units of the halves and the cascodes of the bias's reference and replica (doc/notes/dac-segment-handover.md).
