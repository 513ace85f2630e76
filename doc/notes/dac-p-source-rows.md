# DAC layout: the P source rows at 40 um fingers

With each P coarse source changed to eight fingers of 40 um by 4 um and its cascode to 80 um by 1 um, the script drew dac_p_half with KLayout DRC errors (licon, mcon, tap and implant spacing, among others) around x = 168 um, and LVS found vdd shorted to vss and to vb through the substrate. The rows had shrunk from 154 um to 82 um in width, and the inner ring was still drawn 1.5 um right of the array, so it ran through the divider and the cascode columns, which now stood 70 um beyond it and partly outside the n-well.

The ring is now drawn around the widest of the array, the divider and the columns. The channel taps under each row no longer reached the middle of a 40 um finger within the 15 um of Magic's latch-up rule, so each row is four pieces of two units, each with a dummy gate at both ends, with a well tap strip between the pieces and at both ends of the row. The pieces share one poly bar for vb. The riser that joins the dump_low decap to the filter was drawn from the filter's lower head down, which now lies above the decap, so it now starts at the decap's gate.

`signoff run signoff/skasegadc_dac.toml --only drawn` then found no DRC error in KLayout or Magic in either half and matched both to their schematics. dac_n_half is drawn as before.
