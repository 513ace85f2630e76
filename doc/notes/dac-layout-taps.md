# DAC layout: latch-up taps, buffer pins and the supply riser

The first drawn halves passed LVS, but `signoff run signoff/skasegadc_dac.toml --only drawn` found three kinds of DRC error. Magic's latch-up rules flagged 229 places in dac_n_half where an N diffusion lay more than 15 um from a substrate tap (LU.2), and 159 in dac_p_half (one in dac_n_half) where a P diffusion lay as far from a well tap (LU.3). The only taps were the guard rings, the strip under the drivers and the buffers' tap cells, while the source rows, cascodes, decaps and steering switches lie up to 40 um inside them. Both halves also had 58 li.3 errors in KLayout (348 in Magic) at the buffers, where the script drew an li pad over each buffer's A and X pins and came within 0.12 um of the cell's own li.

Taps were added: an li tap strip along every channel of the source array and of the divider, a tap strip beside each decap and beside the half-unit source, one between each pair of cascodes with a metal 3 riser to its supply line, a strip across the steering area's cascode row, an li substrate strip over the driver nfets, and a tap cell at both ends of every buffer group. The pins now take a bare mcon on the kit's li.

The next run passed DRC in dac_n_half, but LVS of dac_p_half found source 7's switch gate nets joined to vdd, with a met3.2 error at the same place: the via pad at the top of the riser that carries vdd up to the buffer rail overlapped the gate riser of that column's dump switch. The riser now stands between the guard ring and the outer ring, clear of every column, and both halves pass DRC in KLayout and Magic and LVS.
