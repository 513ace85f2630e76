Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault below was
shown with a concrete case. The table keeps the failing case, its severity, the fix that the design
now carries, and the bench or test that shows the fix. Rows 1 to 12 come from the first review of
the plan; rows 13 to 15 from a second reading of it. Rows 16 to 25 come from the review of the first
cut, its runs at the range's crossings and the drawing of the DAC halves, rows 26 to 30 from the
rework that followed, and rows 31 and 32 from putting the extracted halves into the converter's
rows. Rows 41 to 44 come from building the real-number model and its bench, row 45 from the
datasheet's reset, and row 46 from a crossing of the ranges. Where a row's fix is still open,
signoff/pending carries it with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - The DAC level for word W is the threshold between W and W + 1, yet the SAR applied the trial
       code itself, so 0.900 V (code 128) ended at 127 and 1.125 V (code 200) at 199.
     - high
     - The DAC word is the trial code minus one, and 127 while tracking. Level 255 is never used.
     - logic_check (all 256 code centres against round((vin - 0.5 V) / LSB), and the word in every
       cycle); adc_dc at every corner; the planted fault dac_word_is_trial
   * - 2
     - The last decision, the result and the clear shared one edge, so d[0] held the trial, and a
       registered decoder behind the register stepped the DAC a cycle late.
     - medium
     - d loads {register[7:1], comp} while the register clears; the select registers load the
       decode of the next state.
     - logic_check, cycle by cycle; logic_flow (not built yet, listed in signoff/pending)
   * - 3
     - comparator_noise and logic_icarus had no bench and could never leave the open list.
     - medium
     - Both benches exist.
     - rows comparator_noise and logic_icarus_stretch print a figure
   * - 4
     - The static budget summed to 1.55 LSB against its own 1.5, noise was understated and settling
       left 0.25 LSB at the strobe.
     - medium
     - Systematic terms add, random terms add as a root sum of squares, settling is budgeted to
       0.1 LSB at the strobe; 1.43 LSB in all.
     - adc_dc margin at every corner; doc/adc_mismatch.md (make adc-mismatch)
   * - 5
     - The model was fitted to the same 256-level run that it was compared with, so its agreement
       was zero by construction.
     - medium
     - The model is built from element runs and compared with a separate 256-point sweep.
     - model_agreement at every corner; the planted fault layout_centroid_entry, which must fail
       model_sndr
   * - 6
     - At slow_cold the plain transmission gates S1 and S2 barely conduct from 0.79 V to 1.11 V,
       with time constants of 40 to 400 ns against 14 ns needed.
     - high
     - S1 and S2 have bootstrapped NMOS gates; the auto-zero switch is an lvt transmission gate.
     - adc_dc at slow_cold; the switch on-resistance sweep among the crossings (make target, not
       built yet)
   * - 7
     - A pfet_01v8 switch with its gate at 0 V holds its source near 1.15 V at slow_cold and starves
       the segment path of the PMOS half.
     - high
     - DAC switches and divider are lvt devices, and the headroom of each path is budgeted at
       slow_cold with low resistors and 1.605 V.
     - dac_linearity at slow_cold, which prints each source's saturation margin
   * - 8
     - A full-scale step is 255 uA; at 100 V/us the summing node left 0.9 V by 0.37 V and the step
       settled in 58 ns.
     - high
     - Loop crossover 50 MHz at slow_hot, class-AB output with 300 V/us and 0.6 mA, summing node
       within 0.1 V.
     - dac_step at every corner, which prints the summing node's excursion; iv_loop at every corner
   * - 9
     - The first valid after reset carried the register's reset value and an SR latch that had never
       been strobed.
     - low
     - valid waits for one whole conversion; the SR latch is cleared while az is high.
     - logic_reset (no unknown output, no early valid); adc_dc reads the first valid code
   * - 10
     - The I-V op-amp's offset shifted every threshold by 1.2 LSB at 3 sigma and was not auto-zeroed.
     - high
     - The preamplifier compares against the summing node during the trials, so the op-amp's offset
       and finite gain cancel.
     - adc_dc; dac_linearity mismatch samples; doc/adc_mismatch.md (make
       adc-mismatch)
   * - 11
     - A PMOS second stage with plain Miller compensation passes vdd to the output above its
       dominant pole, under 30 dB at 1 MHz at slow_hot.
     - high
     - Miller capacitor returned through a cascode node; mirror gates decoupled to their own rail.
     - dac_psrr at every corner; adc_dc's supply ripple move
   * - 12
     - CI time was never summed and reached 165 to 190 CPU-minutes.
     - medium
     - One converter run per corner with quiet and ripple conversions together, dac_linearity as
       operating points, faults on short rows.
     - the CI log's duration; the timed adc_dc run at slow_hot in the README
   * - 13
     - The supply square wave had no stated phase. With an edge 3 ns before the strobe of a close
       decision, the I-V loop has hardly answered, and about 4 LSB of the step can remain; other
       phases hide it because every decision sees the same supply.
     - high
     - For each of the four ripple inputs, adc_dc places an edge of each polarity 3 ns before az
       opens and 3 ns before the strobes at the code's two neighbouring thresholds, and reports the
       worst move against the quiet code.
     - adc_dc (benches/adc_dc_schedule.txt, measure/adc_schedule.py and its tests)
   * - 14
     - A reset state with track high keeps S1 closed, so its bootstrap capacitor never charges and
       the first conversion samples through an unboosted switch.
     - high
     - track is low during reset, so S1 is open and its bootstrap capacitor charges before the
       first conversion; valid still waits for that whole conversion.
     - logic_check checks the outputs during reset; adc_dc starts with empty bootstrap capacitors
       and judges first_code_error_lsb in the row adc_first_code
   * - 15
     - The gain budget left out the array's own unit-source mismatch: about 125 units at code 253
       give 0.67 LSB at 3 sigma, bringing the total to 1.61 LSB.
     - medium
     - Unit sources are sized for 1.2 % current mismatch, bringing the total to about 1.47 LSB.
     - dac_linearity mismatch samples; doc/adc_mismatch.md (make adc-mismatch)
   * - 16
     - dac_psrr at 1.62 V read 18.0 dB at fast process and 85 C, 24.3 dB at fast process and -20 C
       and 25.2 dB at typical process and 85 C. The cascode biases come from fixed-current diodes
       and a resistor drop, so they follow neither the unit current nor the thresholds, and both
       halves leave saturation at low supply unless the process is slow.
     - high
     - The locked limits gained the corner fast_hot. Each cascode gate now comes from a replica
       of its source stack (part of a coarse source held just under saturation by three quarters
       of its current, under a diode copy of the cascode), fed from vbp and vbn, so the stack
       follows the unit current and the thresholds.
     - dac_psrr and the project row dac_saturation_margin at every corner, and dac_psrr on the
       extracted halves in the drawn configuration; make crossings
   * - 17
     - The 20 mismatch samples of dac_linearity give a best-fit LSB 0.31 % under VREF/288 with
       0.42 % rms spread, 1.57 LSB at 3 sigma at codes 2 and 253. The feedback-to-bias resistor
       ratio alone spreads by 0.41 % rms through the heads of its short units, and no row saw a
       gain error.
     - high
     - dac_linearity prints each half's full-scale gain error; the project rows dac_gain_error
       (0.1 % systematic, every corner) and dac_gain_spread_p and _n (0.2 % rms, 3 sigma over 20
       samples) judge it. Both resistors are now res_high_po units of 5.73 um by 12.5 um (bias two
       strings of 18, feedback two strings of eight), and the mirror reference and the P-to-N
       replica are eight copies each of a coarse source in fingers of the drawn width. Open: the
       N half's spread, set by its own sources and the replica's N diodes.
     - dac_gain_error, dac_gain_spread_p, dac_gain_spread_n; make adc-mismatch
   * - 18
     - adc_dc at slow_cold read 253 as 254: the NMOS half runs 0.4 % short and the PMOS half 0.16 %.
     - medium
     - The larger part was the I-V converter's: its fold sources sit near vdsat, so the output
       cascode's DIBL moved the output branch's fold node with the output and shifted sum by up
       to 1.1 LSB over the range. A fold equalizer now holds that node at the mirror side's.
     - dac_gain_error at every corner; adc_dc
   * - 19
     - About 3.8 % of the I-V converter's offset reaches the thresholds, and its m= copies share one
       mismatch draw, so a mismatch run misstates the offset.
     - medium
     - The fold equalizer takes the converter's own offset from 6.3 mV to within 0.3 mV at
       every corner, and every matched device of iv_converter is a repeated instance.
     - the converter's DC sweep in doc/notes/iv-fold-equalizer.md; make adc-mismatch
   * - 20
     - dac_linearity read the saturation margin from @m of cell devices, which an extracted netlist
       renumbers, so every DAC row would fail on the drawn halves.
     - high
     - dac_linearity reads node voltages of the halves and copies of the sources and cascodes of
       its own, whose terminals follow those nodes; the extracted netlist keeps the nets' names
       through the match.
     - dac_linearity at every corner; its one run on the extracted halves at every corner, in the
       README's Layout section
   * - 21
     - CI took 33 to 37 minutes: gmin stepping at each of dac_linearity's points, adc_dc started
       last, the configurations in series.
     - medium
     - The lock lists the longest rows first, and make test starts both configurations side by
       side; dac_linearity steps gmin only at fast_cold; adc_dc, comparator_decision, bias_startup
       and comparator_noise's operating points use KLU. With the extracted halves a clean-clone run
       on commit 78838d8 took 26 min 41 s and 195 CPU-minutes; after rows 33 to 36 the run on
       d5a37c9 took 36 min 25 s and 272 CPU-minutes, open in signoff/pending as ci_time
       (doc/notes/ci-run-time.md).
     - the timed clean-clone .ci/run in the README
   * - 22
     - autozero_loop and comparator_decision stood an ideal current source, 100 MOhm and 1 pF in
       for the DAC halves; comparator_noise tied sum to the reference through 100 Ohm;
       bias_startup loaded the halves with ideal 0.9 V sources.
     - medium
     - Each of the four benches now has the real DAC halves, bias and I-V converter, and
       comparator_noise includes the summing node's noise. comparator_decision runs under the
       project rows comparator_decision and comparator_decision_time.
     - the four benches at every corner in CI
   * - 23
     - comparator_decision with the real DAC showed the P half-unit at 0.658 uA and the N half-unit
       at 0.380 uA against 0.5 uA, about 0.15 LSB of converter offset at every corner: the
       half-units are narrow devices whose current the kit's models do not scale from the coarse
       source's.
     - medium
     - The half-units stay single narrow devices. On the extracted halves, with the rework of
       rows 26 to 31, the step from word 127 to 128 (both half-units) is 0.92 to 1.01 LSB at
       the corners and comparator_decision's levels 127 and 129 sit 0.03 to 0.11 LSB under their
       places (-0.5 and +1.5 LSB from vref), so the half-units were not rebuilt.
     - comparator_decision's level figures; dac_linearity's levels in the clean-clone CI run on
       commit 05fa06d; adc_dc
   * - 24
     - The first drawn halves converted every code off its input on the extracted netlist (+16 at
       code 218 at slow_hot) while LVS passed: the sources are drawn as narrow fingers and the bias
       references are single wide devices, and the kit's models give a narrow finger another current
       at the same W/L (P half +3.3 %, N half -14.4 %).
     - high
     - The bias's references, replica and cascode-bias stacks and the halves' schematics are
       fingers of the drawn width; adc_dc at slow_hot on the extracted halves then gave 0 LSB.
       Since row 30 the converter's configuration simulates the extracted halves.
     - doc/notes/dac-source-finger-width.md; adc_dc at slow_hot on the extracted halves
   * - 25
     - The layout's own review: Magic's latch-up rules found diffusion over 15 um from a tap in
       both halves, the buffers' pin pads came within 0.12 um of the cells' own li, and a supply
       riser's via pad shorted a switch gate to vdd.
     - medium
     - Tap strips along every channel, beside the decaps and between the cascodes; bare mcon on
       the buffers' pins; the riser moved between the rings.
     - skasegadc_dac drawn checks (DRC in KLayout and Magic, LVS) in CI; the planted fault
       layout_dropped_via
   * - 26
     - With gmin and source stepping off, dac_linearity voided mismatch sample 3 at typical and gave
       no figure at fast_cold: a fine select's flip with the I-V loop closed loses Newton's
       iteration, and each such word is solved cold from the nodesets.
     - high
     - gmin and source stepping are the fallback again, with the nodesets kept; at fast_cold a run
       takes 13 CPU-minutes. Open: a run without stepping.
     - dac_linearity at every corner and sample; doc/notes/dac-linearity-convergence.md
   * - 27
     - The fold equalizer of row 18 has a loop of its own, which peaks near 300 MHz: the I-V
       loop's gain margin fell from 16.6 to 21.4 dB to 6.1 to 8.6 dB, and with the equalizer on
       one vnamp unit its phase margin at fast_hot fell to 48.5 deg.
     - medium
     - The equalizer runs on three vnamp units, 30 uA, for 61.0 to 73.3 deg of phase margin. Open:
       the gain margin, which no row judges.
     - iv_loop at every corner; doc/notes/iv-fold-equalizer.md
   * - 28
     - The mirror reference of four coarse-source copies left the two halves' gain errors sharing
       about 0.2 % rms; with eight copies, vbp carries about 300 pF, and bias_startup read 10.01 us
       at slow_cold.
     - medium
     - Eight reference and eight replica copies; the reference amplifier's tail doubled to 20 uA
       with four load copies a side.
     - dac_gain_spread_p and _n; bias_startup and bias_loop at every corner;
       doc/notes/bias-reference-copies.md
   * - 29
     - Both halves' gain spreads stay near 0.31 LSB rms on the schematic (0.22 and 0.26 LSB on the
       extracted halves) against 0.253 LSB: the P coarse sources run near weak inversion, and the N
       coarse sources of eight 2 um by 10 um fingers and the replica's N diodes match to about
       0.4 % a source.
     - medium
     - With every device of the halves, the reference and the replica listed finger by finger
       as drawn (row 31), the extracted halves give 0.247 LSB (P) and 0.213 LSB (N) over the 20
       samples and meet both rows; the P half keeps little margin. Larger N sources and P sources
       in stronger inversion stay the way to more.
     - dac_gain_spread_p and dac_gain_spread_n in the clean-clone CI run on commit 82b7ecb
   * - 30
     - With the extracted halves in every DAC bench, the I-V loop's phase margin fell to 52.1 deg
       at fast_hot (61.0 deg on the schematic halves), since the drawn halves put 125 fF on sum
       against the 300 fF of the estimated wire loads, and dac_step's P half turn-on step settled
       in 43.4 ns at typical and 49.6 ns at slow_hot against 45 ns.
     - high
     - A 0.18 pF MIM capacitor on sum in the I-V converter; the halves' schematics carry the
       extracted wire loads; the converter's configuration simulates the extracted halves. The
       step is row 31.
     - iv_loop and dac_step at every corner on the extracted halves;
       doc/notes/iv-summing-node-load.md
   * - 31
     - Every switch driver closed fast and opened slowly, so at a change of the segment source
       the old source joined the segment node to sum and the new one joined it to the dump path
       for about 2 ns; the segment node, held by 16 uA, fell by 0.38 V. The halves' schematics
       also listed divider units, cascodes and switches as single wide devices where the layout
       draws fingers, which the kit's models treat differently.
     - high
     - Each source's seg switch has a driver that opens fast and closes slowly; the halves'
       schematics and the bias's reference and replica list every device finger by finger as
       drawn.
     - dac_step at every corner on the extracted halves; doc/notes/dac-segment-handover.md
   * - 32
     - bias_startup read 10.07 us at slow_hot on the extracted halves and 10.39 us at typical
       process, 1.98 V and 85 C: the start-up kick pulled vbpc to vss, and its replica then
       recharged the P cascode gates with only 2 uA, so the N half reached its current 4.5 us
       after the P half.
     - medium
     - The kick ties vbpc to vbp and vbnc to vbpc instead; bias_startup reads 5.0 us to 6.3 us.
     - bias_startup at every corner and at the crossings (doc/crossings.md);
       doc/notes/bias-cascode-kick-level.md
   * - 33
     - dac_step took each final value 93.75 ns after its step, where the output was still moving.
       Against the word's DC level the lone 255 to 0 step needed 47.8 ns at slow_hot and was
       0.27 LSB off at 93.75 ns at typical. The halves' switches kicked the cascode lines that
       also biased the reference bank and the replica, each P source's drain moved with its
       path (a dumped tap rested 0.33 V under sum), and the P divider's gates sat on vbp; each
       kick took the bias loop or the replica's filter 100 ns to 1 us to recover.
     - high
     - dac_step judges both lone steps and the back-to-back sequence against the DC levels; the
       halves' cascode lines see the bias's generators through 100 kOhm, the P coarse sources
       dump at a level one switch vsg under vref, and the P divider's gates sit on dump_low.
       The residue at the next trial is a project row (0.1 LSB).
     - dac_step at every corner on the extracted halves; doc/notes/dac-step-tail.md
   * - 34
     - With the top plate floating as in the trials, the I-V loop's gain margin is 5.3 dB to
       7.5 dB at the five corners and 3.3 dB at ss, 1.62 V, 85 C, low resistors; the phase margin
       at fs, 85 C, low resistors is 49.7 deg at 1.62 V and 53.8 deg at 1.98 V. The fold equalizer's own loop rings near
       300 MHz, and iv_loop read the first unity crossing only.
     - high
     - Not mended: three recorded attempts traded the gain margin against the phase margin at
       fast_hot or against dac_step. iv_loop judges every -180 deg crossing with the plate held
       and floating; the project row iv_gain_margin stays open in signoff/pending.
     - iv_loop at every corner and at sf and fs crossings; doc/notes/iv-equalizer-gain-margin.md
   * - 35
     - At fast_cold the comparator decided 0.35 LSB against its previous decision after the step
       from word 127 to 191 as before: the StrongARM outputs drove nand3 inputs whose load
       depended on the stored state, and the latch tail kept up to 1.7 V from the last reset.
     - medium
     - Matched buffers between the StrongARM outputs and the SR latch, and a reset device on the
       tail; adc_dc's quiet codes 91 and 164 become 64 and 191.
     - comparator_decision with 0.5 LSB after 64 LSB steps both ways at every corner;
       doc/notes/comparator-decision-memory.md
   * - 36
     - All blocks met one ideal supply in every bench. 1 mV between the reference bank and the P
       half moves word 0 by 2 LSB, and 1 mV on the N half's vss moves word 255 by 0.8 LSB.
     - high
     - adc_core's pins vdd_mirror and vss_mirror carry the bias and the halves' sources alone.
     - dac_rail with 1 Ohm in every strap (project row, 0.25 LSB) at every corner, 0.073 LSB at
       worst in the CI run on d5a37c9;
       doc/notes/dac-supply-pins.md
   * - 37
     - fast_cold carries the thinnest margins: quiet codes 218 and 253 read one high over
       mismatch, dac_inl 0.358 LSB and dac_gain_error 0.1267 LSB against 0.127. A whole-number
       code error cannot show what is left.
     - medium
     - Not mended here: after rows 33 and 36 dac_gain_error still reads 0.1267 LSB at fast_cold.
       Transition levels at every corner come with the model's code-density record in
       doc/model_records.md.
     - dac_linearity at every corner; doc/model_records.md (make model-records)
   * - 38
     - At sf, 1.62 V, -20 C dac_gain_error reads 0.352 LSB with low resistors and 0.130 LSB with
       high, and 0.137 LSB at fs, 1.98 V, 85 C, low resistors. At the first the reference
       amplifier's input pair is left 10 mV above its vdsat under vbp, the bias loop's gain falls
       to 28.5 dB and the feedback node stands 1.25 mV below vref.
     - medium
     - Not mended yet; signoff/pending, gain_error_crossing.
     - bias_loop and dac_linearity at the crossings (doc/crossings.md);
       doc/notes/bias-input-pair-headroom.md
   * - 39
     - At sf and fs, 1.98 V, 85 C, high resistors the lone down step settles in 45.2 ns and
       45.7 ns against 45 ns, and at fs, 1.62 V, high resistors its residue at the next trial is
       0.142 LSB (-20 C) and 0.130 LSB (85 C) against 0.1 LSB.
     - medium
     - Not mended yet; signoff/pending, step_crossing.
     - dac_step at the crossings (doc/crossings.md)
   * - 40
     - At sf, 1.98 V, -20 C dac_linearity steps gmin 159 and 163 times (high and low
       resistors) and passes signoff's 30 minutes with 128 of its 256 words written, so the DAC's
       linearity rows have no figure there.
     - medium
     - Not mended yet; signoff/pending, dac_linearity_convergence.
     - dac_linearity at the crossings (doc/crossings.md)
   * - 41
     - The model added the divider legs' shares, each measured with one leg alone on sum, and missed
       the transistor levels by 0.467 LSB at word 143 at typical: a leg on sum takes a few percent
       less of the source than its units while the other legs sit on the dump.
     - medium
     - The model splits the source by conductance, each leg on sum with its measured weight and on
       the dump with its drawn units; 0.029 LSB at typical.
     - model_agreement at every corner; doc/notes/model-divider-share.md
   * - 42
     - The model bench's DC sweeps stepped gmin at nearly every point and took minutes, and its first
       comparator gain, read through the deck's 1 GOhm at 1 kHz, put the noise 9 times high.
     - low
     - Sweeps start from nodesets on the loops' 44 fixed nets, the DC decks leave out the sampling
       switch and comparator, and the gain is read at 1 Hz.
     - the model bench's run time in CI; doc/notes/model-bench-start.md
   * - 43
     - A slip in the I-V converter's feedback string doubled the transresistance, and the model,
       which takes each half's transresistance from its own element run, still agreed within
       0.055 LSB and gave 43.1 dB at typical, so the slip could not serve as the model's planted
       fault.
     - low
     - The planted fault is a slip in the DAC's elements, which the model must carry into its SNDR:
       one entry of the common-centroid table names another source.
     - the planted fault layout_centroid_entry against model_sndr; doc/notes/model-circuit-fault.md
   * - 44
     - Icarus 13 compared the parameter names wrongly in a case statement, so every parameter file
       failed as naming one parameter twice.
     - medium
     - The reader compares names with a chain of if statements.
     - the model bench in Icarus at every corner; make model-records
   * - 45
     - After an 8 ns reset the first legal select word kicked the bias lines, and a conversion
       21 ns later read two codes off.
     - low
     - The datasheet asks for 80 cycles of reset.
     - adc_dc's 80-cycle reset before adc_first_code
   * - 46
     - At ss, 1.98 V, 85 C the P segment node's slow recovery left the down step at 45.33 ns.
     - low
     - Open. Shorter divider gates settle it in 29 ns, but the relaid half misses
       dac_gain_spread_p.
     - dac_settling_slow_hot_high_supply; doc/notes/dac-segment-recovery.md
