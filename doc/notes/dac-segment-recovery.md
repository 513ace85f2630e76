# DAC: the P segment node's recovery after a full-scale step

dac_step's down step (word 255 to 0) settled in 45.33 ns at slow process, 1.98 V and 85 C with high resistors and capacitors, against the specification's 45 ns (`signoff sim signoff/skasegadc.toml dac_step --corner slow_hot --at vdd=1.98`, extracted halves, 27 Dec 2026). The output entered the 0.5 LSB band about 20 ns after the step and left it again with a second excursion of 1.5 LSB that peaked about 30 ns after it. The same step took 41.1 ns at slow_hot (1.62 V) and 35.3 ns at typical. The project row dac_settling_slow_hot_high_supply now runs this case at every sign-off, and verif/crossings.toml carries it as slow_hot_high_supply.

## Cause

At word 255 the P half idles with source 0 feeding its divider; at word 0 sources 0 to 6 go to sum and source 7 takes over the divider. Source 7's tap rests with the dumped taps near 0.92 V and must rise to the segment node, 1.64 V at this corner. A copy of the bench that saved the P half's inner nets showed the segment node falling by 105 mV within 1.3 ns of the step as the tap joined it, and dump_low, coupled through the divider's gates, by 38 mV. The divider's source-gate voltage then came back with a time constant near 8 ns, while the source's 16 uA recharged the node: it was 10 mV short of its final value 20 ns after the step, 3.3 mV after 30 ns and 0.8 mV after 40 ns. At the divider's gm (below) 3.3 mV is 0.6 uA, 0.7 LSB of the 1.5 LSB seen 30 ns after the step; the rest was not traced.

An AC current into the segment node at word 0 read 5.4 kOhm at low frequency (the divider's gm, 0.185 mS for 16 uA) and 1.15 pF at high frequency on the extracted half, against 0.78 pF in the schematic without its wire loads, which settled the same step in 36.9 ns. The segment node sits one divider vsg above vb and so follows the supply (1.17 V at fast_hot, 1.28 V at slow_hot and slow_cold, 1.40 V at typical, 1.52 V at fast_cold, 1.64 V at slow process and 1.98 V), while the dumped taps follow vref near 0.92 V. The charge that a joining tap takes is therefore largest at high supply. The sf and fs crossings at 1.98 V and 85 C with high resistors also missed (45.24 and 45.72 ns in doc/crossings.md), and the divider of attempt 1 below settles them too.

Nominal runs that edited the extracted P half in a copy settled the step in 29.0 ns with the divider's gates 2 um long instead of 4 um, and in 37.7 ns at 3 um. A schematic copy with dump_low held 0.3 V under vb by an ideal source, a test only, settled in 21.4 ns against 36.9 ns. Both the divider's gm over the node's capacitance and the segment node's level are therefore levers.

## Attempts

Each attempt was drawn, extracted and run with `signoff sim` on 27 Dec 2026.

| Attempt | dac_settling at slow process, 1.98 V, 85 C | What failed |
|---|---|---|
| 1. divider units of two fingers 4 um wide and 2 um long (16 um2 a unit), and the inner ring drawn around the cascode columns, which the shorter divider no longer spans | 29.14 ns | dac_gain_spread_p 0.268 LSB against 0.253 |
| 2. attempt 1 with the reference amplifier's input pair (w=50 l=20) and loads (w=100 l=8) at four times their area | attempt 1's P half, not rerun | bias_amp_phase_margin 46.5 deg at slow_cold (55.2 deg at fast_hot) against 55 |
| 3. divider units of two fingers 8 um wide and 2 um long (32 um2 a unit, as drawn now) | 28.96 ns | dac_gain_spread_p 0.281 LSB against 0.253 |

Attempt 1 was run with dac_step, dac_linearity and iv_loop and met every row of theirs that the present design meets; iv_loop at fast_hot and slow_cold read 57.0 and 71.6 deg of phase margin and 5.32 and 7.49 dB of gain margin, as before. The down step settled in 24.98, 34.31, 25.29, 17.29 and 28.01 ns at typical, slow_hot, slow_cold, fast_cold and fast_hot, with residues of 0.048, 0.065, 0.024, 0.043 and 0.086 LSB at the next trial (0.030, 0.047, 0.013, 0.040 and 0.076 before). At the crossings, the sf and fs cases at 1.98 V and 85 C with high resistors settled in 28.06 and 30.63 ns, and the listed residue misses at fs, 1.62 V, high resistors read 0.1442 LSB at -20 C (0.1417 before) and 0.1394 LSB at 85 C (0.1296 before). dac_linearity at the five corners kept its INL within 0.340 LSB, its saturation margin at 49.1 mV or more and dac_gain_error at 0.1267 LSB (the N half at fast_cold, unchanged); DNL over the 20 samples stayed within 0.282 LSB. The divider touches a half's full-scale gain only through the share of its dumped spare unit, which the kit's threshold mismatch puts near 0.02 LSB rms at 16 um2 a unit (an estimate, not a run).

The P half's mismatch draws follow the order of the devices in its extracted netlist. Only the divider's fingers changed their places in that list, so the order follows the devices' positions in Magic's extraction. Moving the divider's fingers deals the same 20 seeds out over the half's devices in another order, and the sample's standard deviation of the P half's gain moved from 0.245 LSB to 0.268 and 0.281 LSB; the N half, whose draws did not move, read 0.2476 LSB throughout. Removing one block's mismatch at a time on attempt 1's draws (the kit's mult parameter on that block's devices, a test only) gave 0.229 LSB without the bias and feedback resistors' mismatch, 0.238 LSB without the reference amplifier's and 0.204 LSB without the reference bank's; the P and N gains' errors correlate by 0.81 over the samples. Most of the spread is therefore the bias's, common to both halves. Two more sets of 20 samples (`--seed 2` and `--seed 3`) read 0.215 and 0.243 LSB for the present P half and 0.205 and 0.201 LSB for attempt 1's, and 0.234 and 0.249 LSB for the N half in both: the divider does not move the spread, but on the seeds that sign-off uses the present half's deal passes with 3 % to spare and attempt 1's misses by 6 %. Attempt 2 took the amplifier's offset share down, but its larger loads put a pole near the bias loop's crossover.

The miss stays in signoff/pending as dac_settling_slow_hot_high_supply with its figure, 45.33 ns. Attempt 1's divider is the fix for the settling, and it waits for a gain spread with margin, which needs the bias's shared terms (bank, resistor ratio, amplifier offset) reduced.
