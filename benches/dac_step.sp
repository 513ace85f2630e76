dac_step

* KLU gives the same figures as Sparse at typical in 70 % of the time.
.option klu

* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u

* word and select patterns
* The control block sets each step's words; the dc value is the first word, from
* which the transient's operating point starts.
vcode code 0 dc 0 pwl(0 0 10n 0 10.05n 255)
.include $ROOT/build/dac/select_sweep.inc

* dac and bias
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias
xdac_p vdd 0 sum vbp vbpc dump_level p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xdac_n vdd 0 sum vbn vbnc n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half

* converter
xiv vdd 0 sum vref out vnamp iv_converter

* sample-and-hold on out, s2 closed
* The top plate is held at vref as during auto-zero, the heaviest load on out.
xsample vdd 0 vin out top track sample_hold
vtrack track 0 0
vinput input 0 0.9
rinput input vin 1k
rtop top vref 1k

.control
save v(out) v(sum) v(vref)
* Figures pass between analyses as variables, since each analysis makes its own plot.
set lsb = 3.125e-3
set threshold = 1.5625e-3
set excursion = 0

* dc levels of both words
alter vcode dc=255
op
let level = v(out)
set level_high = $&level
alter vcode dc=0
op
let level = v(out)
set level_low = $&level
destroy all

* Each lone step starts from the first word's operating point, steps at 10 ns and
* is judged against the second word's DC level: the strobe 78.125 ns after the
* step, and the next trial's step 93.75 ns after it.
foreach first 0 255
  let second = 255 - $first
  alter vcode dc=$first
  alter @vcode[pwl] = [ 0 $first 10n $first 10.05n $&second ]
  if $first = 0
    set final = $level_high
  else
    set final = $level_low
  end
  tran 0.1n 104n
  let error = abs(v(out)-$final)
  meas tran strobe_error find error at=88.125n
  meas tran trial_error find error at=103.75n
  meas tran last_outside when error=$threshold cross=last from=10n to=103.75n
  if trial_error < $threshold
    let settle = (last_outside-10.025n)*1e9
  else
    let settle = 93.75
  end
  let residue = trial_error/$lsb
  let strobe_residue = strobe_error/$lsb
  let sum_offset = abs(v(sum)-v(vref))
  meas tran sum_peak max sum_offset from=10n to=103.75n
  if sum_peak > $excursion
    set excursion = $&sum_peak
  end
  set settle_$first = $&settle
  set residue_$first = $&residue
  set strobe_residue_$first = $&strobe_residue
  * The rising step goes to the datasheet with the DC level it is judged against.
  if $first = 0
    wrdata dac_step_wave.txt v(out) v(out)*0+$final
  end
  destroy all
end

* back to back, up at 10 ns and down 100 ns later, each against its DC level
alter vcode dc=0
alter @vcode[pwl] = [ 0 0 10n 0 10.05n 255 110n 255 110.05n 0 ]
tran 0.1n 204n
let error_up = abs(v(out)-$level_high)
let error_down = abs(v(out)-$level_low)
meas tran sequence_trial_up find error_up at=103.75n
meas tran sequence_trial_down find error_down at=203.75n
meas tran sequence_last_up when error_up=$threshold cross=last from=10n to=103.75n
meas tran sequence_last_down when error_down=$threshold cross=last from=110n to=203.75n
if sequence_trial_up < $threshold
  let sequence_up = (sequence_last_up-10.025n)*1e9
else
  let sequence_up = 93.75
end
if sequence_trial_down < $threshold
  let sequence_down = (sequence_last_down-110.025n)*1e9
else
  let sequence_down = 93.75
end
let sequence_settle_ns = max(sequence_up, sequence_down)
let sequence_residue_lsb = max(sequence_trial_up, sequence_trial_down)/$lsb
let sum_offset = abs(v(sum)-v(vref))
meas tran sequence_sum_peak max sum_offset from=10n to=204n
if sequence_sum_peak > $excursion
  set excursion = $&sequence_sum_peak
end

let settle_up_ns = $settle_0
let settle_down_ns = $settle_255
let settle_ns = max(settle_up_ns, settle_down_ns)
let residue_up_lsb = $residue_0
let residue_down_lsb = $residue_255
let residue_lsb = max(residue_up_lsb, residue_down_lsb)
let strobe_residue_lsb = max($strobe_residue_0, $strobe_residue_255)
let sum_excursion_mv = $excursion*1e3
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "residue_up_lsb = $&residue_up_lsb"
echo "residue_down_lsb = $&residue_down_lsb"
echo "residue_lsb = $&residue_lsb"
echo "strobe_residue_lsb = $&strobe_residue_lsb"
echo "sequence_settle_ns = $&sequence_settle_ns"
echo "sequence_residue_lsb = $&sequence_residue_lsb"
echo "sum_excursion_mv = $&sum_excursion_mv"
.endc
.end
