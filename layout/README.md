# DAC layout

layout/dac_layout.py draws dac_p_half and dac_n_half with klayout.db into build/layout/. Every transistor, tap and the filter resistor is drawn as boxes on the kit's layers, and the select buffers are instances of the kit's sky130_fd_sc_hd__buf_1, with a sky130_fd_sc_hd__tapvpwrvgnd_1 at both ends of each group. The device sizes sit in one table at the top of the script and follow cells/dac_p_half.spice and cells/dac_n_half.spice. A size change there is one edit in the table, and LVS shows whether the two agree.

## Floorplan

Both halves share one floorplan. From bottom to top:

| Row | Content |
|---|---|
| Source array | the eight coarse sources as four rows of eight two-finger units; each source has one unit in every row, and the units at (row, column) and (3 - row, 7 - column) belong to the same source, so linear gradients cancel in both directions; a dummy gate ends each row, and in the P half each row is four pieces of two units with a dummy gate at both ends of each piece and a well tap between pieces; below each row a channel holds one metal 2 track a source |
| Divider | sixteen two-finger units in the order 8 4 8 2 8 4 8 1, spare 8 4 8 2 8 4 8 (by the leg each feeds), a dummy gate at each end |
| Cascodes | one four-finger cascode at the foot of each source's column; the half-unit cascode under its steering pair |
| Switches | each source's output, segment and dump switch, the five steering pairs and the spare dump switch |
| Buses | sum, the dump rail and segment in metal 2; the dump rail shields sum from segment |
| Drivers | each switch's driver straight above it, pull-up under pull-down, with the steering inverters beside them; the seg switch's driver has its strong and weak devices the other way round; the rails vss, dump_low and, in the P half, dump_level in metal 2 above them, the coarse dump drivers pulling down to dump_level |
| Buffers | one buf_1 a control input; the port labels sit at the top |

The mirror line decaps, the half-unit source and, in the P half, the dump_low decap and the 75 um res_high_po_0p35 filter lie left of the array under the steering columns. In the P half the divider's gate pad joins dump_low's metal 3 riser by a metal 2 run under the vb line, so the divider's gates stay off vb. An outer substrate ring carries vss, and an inner ring around the sources carries vdd (n-tap, P half) or vss (p-tap, N half). More taps run along every channel, beside each piece of a P source row, between the cascodes, beside each decap and over the driver nfets, so that no diffusion lies more than 15 um from a tap of its kind.

Each coarse source is drawn as eight fingers of 40 um by 4 um in the P half and eight of 2 um by 10 um in the N half, its cascode as four fingers (20 um and 4 um) and each divider unit as two (4 um and 8 um). The channel taps reach only 15 um into a row, so the P half's 40 um fingers need the taps between the pieces of each row. The array is then narrower than the cascode columns and the divider, and the inner ring is drawn around the widest of them. LVS compares the total width of parallel fingers, but the extracted netlist keeps each finger, and the kit's models give a narrow finger another current than a wide device of the same W/L. The bias's P reference, replica and N diode therefore have to be fingers of the same width as the source units, or the extracted halves' levels leave the schematic's (doc/notes/dac-source-finger-width.md).

| Cell | Width x height (um) | Devices matched |
|---|---|---|
| dac_p_half | 243.2 x 249.8 | 395 |
| dac_n_half | 278.5 x 80.0 | 445 |

## Inner net names

The extracted netlist names its inner nets after the schematic's through netgen's match: the schematic's xsource0/node becomes xsource0_node in build/extracted/dac_p_half.spice, and signoff maps a bench's xp.xsource0.node onto it. The drawing also names the nets that the benches probe, as text on the metal's label datatype (5) with no pin shape, so that none of them is a port.

| Net | Metal | Place |
|---|---|---|
| xsource0_node to xsource7_node | metal 3 | each column's node riser, 2 um under the cascode |
| xsource0_tap to xsource7_tap | metal 1 | each column's tap bar, over the cascode's first strip |
| leg8, leg4, leg2, leg1, spare | metal 3 | each leg's riser, 1 um under the tap bars |
| segment | metal 2 | the segment rail |
| half_node | metal 3 | the half-unit's riser, 1 um under its cascode |
| half_tap | metal 1 | the half-unit cascode's tap bar |
| dump_low | metal 3 | its riser, 1 um under its rail (P half only) |

While LVS matches, the texts change nothing in the netlist, since the match names every net. When the match fails, signoff still ties a labelled net to its text, so a bench finds it, and the LVS report names the open nets by their labels. A text therefore carries the flat name with an underscore (xsource0_node, not xsource0/node), which is what a bench's xp.xsource0.node becomes.

## Use

    make layout           # build/layout/*.gds and the schematic copies for LVS
    make layout-plots     # doc/plots/dac_p_half_layout.png and dac_n_half_layout.png
    signoff run signoff/skasegadc_dac.toml --only drawn
    signoff extract signoff/skasegadc_dac.toml dac_p_half dac_n_half

The schematic copies in build/layout/schematic/ are the cells without their estimated wire loads (the cwire_ capacitors), which LVS refuses as ideal elements.

## Results

`signoff run signoff/skasegadc_dac.toml --only drawn` on 25 Dec 2026, with the P half at its present sizes and the inner net names drawn (sources of eight 40 um by 4 um fingers, cascodes of 80 um by 1 um), found no DRC error in KLayout or in Magic in either half, and netgen matched both halves to their schematics. Magic's extraction gave 8288 fF of wiring capacitance in dac_p_half and 1292 fF in dac_n_half, most of it between vdd and vss (6.50 pF in the P half, largely its n-well). The summing node carries 73 fF in the P half and 52 fF in the N half (4 fF and 1 fF of it to segment), and vb carries 359 fF to vdd in the P half and 205 fF to vss in the N half.

The planted fault tests/faults/layout_dropped_via.patch drops the second via under every cascode's source bar, and LVS fails on both halves.

dac_psrr and dac_linearity ran at typical on the extracted halves, with bias, I-V converter and sample-and-hold as schematics, from a configuration that gives both halves their layout, their schematic copy and parasitics = "c". Every probed net was found under its name, and no run of dac_linearity reported a convergence warning. One ngspice thread a run; the times include the extraction.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| dac_psrr.psrr_db | 33.53 | 32.49 | at least 30 |
| dac_linearity.sat_margin_min_mv | 68.40 | 68.47 | at least 15 |
| dac_linearity.inl_max_lsb | 0.166 | 0.154 | at most 1 |
| dac_linearity.gain_p_error_lsb | -0.226 | -0.222 | |
| dac_linearity.gain_n_error_lsb | -0.523 | -0.466 | |
| dac_linearity.gain_error_max_lsb | 0.523 | 0.466 | at most 0.127 |
| dac_psrr, wall time | 42 s | 14 s | |
| dac_linearity without samples, wall time | 91 s | 61 s | |

Over 20 mismatch samples on the extracted halves, sat_margin_min_mv ran from 63.4 to 71.6 mV (sigma 2.0), inl_max_lsb from 0.166 to 0.304 LSB, gain_p_error_lsb from -0.744 to 0.121 LSB (sigma 0.237) and gain_n_error_lsb from -1.018 to -0.167 LSB (sigma 0.267). The 21 runs took 19 min 8 s on two cores, 2214 s of CPU in all. signoff judged neither gain spread row, since both figures are signed and the rows set only a maximum.

The operating points, run times and dac_psrr figures below were taken with the earlier P half (sources of eight 10 um by 8 um fingers, cascodes of 40 um by 1 um) and have not been rerun at the present sizes.

Operating points at eleven words, with the bias and the I-V converter as schematics, were compared between the schematic and the extracted halves (output level in LSB, extracted minus schematic). The rows with single references use the bias as it stands. In the rows with fingered references the extracted halves run with a copy of the bias whose reference, replica and N diode are fingers of the source units' width, against the schematic halves with the bias as it stands. cells/bias.spice does not carry that change yet. With the same copy of the bias, adc_dc at slow_hot on the extracted halves converted the eight quiet inputs within 1 LSB (253 read 254, the others exactly) and moved by at most 1 LSB under the supply ripple, where the single references had read +4 at code 2, +3 at 37, +1 at 91, +7 at 164, +16 at 218 and +2 at 253.

| Word | 0 | 2 | 16 | 37 | 91 | 127 | 128 | 164 | 218 | 253 | 255 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot, single references | -4.43 | -4.36 | -3.87 | -3.12 | -1.25 | 0.00 | 0.00 | -5.30 | -13.23 | -18.37 | -18.67 |
| slow_hot, fingered references | 0.02 | 0.01 | 0.02 | 0.03 | 0.02 | 0.02 | 0.06 | 0.07 | 0.06 | 0.06 | 0.05 |
| typical, single references | -5.26 | -5.19 | -4.60 | -3.73 | -1.50 | 0.00 | 0.00 | -4.50 | -11.27 | -15.68 | -15.95 |
| typical, fingered references | 0.02 | 0.01 | 0.02 | 0.01 | 0.01 | 0.02 | 0.06 | 0.07 | 0.07 | 0.06 | 0.05 |
| fast_hot, fingered references | 0.04 | 0.09 | 0.04 | 0.13 | 0.10 | 0.02 | 0.04 | 0.05 | 0.05 | 0.04 | 0.03 |

The extracted halves slow a transient run about twofold. dac_step at typical, run in ngspice on one thread, took 34 and 39 s of CPU in two runs on the extracted halves against 16 and 20 s on the schematic ones, with nearly the same number of time points (2142 against 2147). Merging each group of parallel fingers into one instance with m, all capacitors kept, took 13 to 18 s and moved out_high by 9 uV and the settling time by 0.2 ns. Removing the 3.3 pF between vdd and vss of both halves, the capacitors under 0.1 fF, or every capacitor took 27 to 38 s, a difference no larger than the spread of repeated runs on the shared machine. The cost is the number of transistor instances (404 in dac_p_half and 455 in dac_n_half against 269 and 315 devices in the schematics), not the parasitic capacitors. adc_dc at slow_hot with the fingered bias took 25.6 minutes on the extracted halves and 17.9 minutes with the fingers merged (two runs side by side on the shared machine), with the same 32 codes. Since copies made with m share one mismatch draw, a merged netlist suits only runs without mismatch samples.

A hand run of dac_psrr on the extracted halves, with bias, I-V converter and sample-and-hold as schematics, read 35.9 dB at typical (word 0 worst) and 17.3 dB at fast_hot, where the limit is 30 dB. The other corners were not run on the extracted halves.
