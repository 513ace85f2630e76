# DAC layout

layout/dac_layout.py draws dac_p_half and dac_n_half with klayout.db into build/layout/. Every transistor, tap and the filter resistor is drawn as boxes on the kit's layers, and the select buffers are instances of the kit's sky130_fd_sc_hd__buf_1, with a sky130_fd_sc_hd__tapvpwrvgnd_1 at both ends of each group. The device sizes sit in one table at the top of the script and follow cells/dac_p_half.spice and cells/dac_n_half.spice. A size change there is one edit in the table, and LVS shows whether the two agree.

## Floorplan

Both halves share one floorplan. From bottom to top:

| Row | Content |
|---|---|
| Source array | the eight coarse sources as four rows of eight two-finger units; each source has one unit in every row, and the units at (row, column) and (3 - row, 7 - column) belong to the same source, so linear gradients cancel in both directions; a dummy gate ends each row; below each row a channel holds one metal 2 track a source |
| Divider | sixteen two-finger units in the order 8 4 8 2 8 4 8 1, spare 8 4 8 2 8 4 8 (by the leg each feeds), a dummy gate at each end |
| Cascodes | one four-finger cascode at the foot of each source's column; the half-unit cascode under its steering pair |
| Switches | each source's output, segment and dump switch, the five steering pairs and the spare dump switch |
| Buses | sum, the dump rail and segment in metal 2; the dump rail shields sum from segment |
| Drivers | each switch's driver straight above it, pull-up under pull-down, with the steering inverters beside them |
| Buffers | one buf_1 a control input; the port labels sit at the top |

The mirror line decaps, the half-unit source and, in the P half, the dump_low decap and the 75 um res_high_po_0p35 filter lie left of the array under the steering columns. An outer substrate ring carries vss, and an inner ring around the sources carries vdd (n-tap, P half) or vss (p-tap, N half). More taps run along every channel, between the cascodes, beside each decap and over the driver nfets, so that no diffusion lies more than 15 um from a tap of its kind.

| Cell | Width x height (um) | Devices matched |
|---|---|---|
| dac_p_half | 242.5 x 118.9 | 269 |
| dac_n_half | 278.5 x 79.5 | 315 |

## Use

    make layout           # build/layout/*.gds and the schematic copies for LVS
    make layout-plots     # doc/plots/dac_p_half_layout.png and dac_n_half_layout.png
    signoff run signoff/skasegadc_dac.toml --only drawn
    signoff extract signoff/skasegadc_dac.toml dac_p_half dac_n_half

The schematic copies in build/layout/schematic/ are the cells without their estimated wire loads (the cwire_ capacitors), which LVS refuses as ideal elements.

## Results

`signoff run signoff/skasegadc_dac.toml --only drawn` on 25 Dec 2026 found no DRC error in KLayout or in Magic in either half, and netgen matched both halves to their schematics. Magic's extraction gave 4313 fF of wiring capacitance in dac_p_half and 1292 fF in dac_n_half, most of it between vdd and vss (3.05 pF in the P half, largely its n-well). The summing node carries 73 fF in the P half and 52 fF in the N half (4 fF and 1 fF of it to segment), and vb carries 255 fF to vdd in the P half and 205 fF to vss in the N half.

The planted fault tests/faults/layout_dropped_via.patch drops the second via under every cascode's source bar, and LVS fails on both halves.

A hand run of dac_psrr on the extracted halves, with bias, I-V converter and sample-and-hold as schematics, read 35.9 dB at typical (word 0 worst) and 17.3 dB at fast_hot, where the limit is 30 dB. The other corners were not run on the extracted halves.
