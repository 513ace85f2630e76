bias start-up from a 1 us supply ramp, with the DAC halves on the I-V converter

.option klu

* The reference, the 10 uA bias, the input and az ramp with the supply, from zero.
vsupply vdd 0 pwl 0 0 1u {vdd}
vreference reference_source 0 pwl 0 0 1u 0.9
rreference reference_source vref 100
ibias vdd ibias pwl 0 0 1u 10u
vinput input 0 pwl 0 0 1u 0.9
rinput input vin 1k

.include cells/adc_core.spice

* controls through the logic's drive
* s2 and az closed, the heaviest load on the converter's output
vtrack track_source 0 0
rtrack track_source track 100
vaz az_source 0 pwl 0 0 1u {vdd}
raz az_source az 100
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100

* word, decoded into the 58 select nets
* The select patterns stand at their full level from the start of the ramp.
* The halves' input buffers pass them on as the supply rises.
vcode code 0 0
.include $ROOT/build/dac/select_sweep.inc

xcore vdd 0 vdd 0 vin vref ibias track az strobe dout p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4
+ p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3
+ p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3
+ p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on n_out_sel7
+ n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6
+ n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6
+ n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1
+ n_fine0 n_half_on adc_core
cdout dout 0 10f

* Word 0 puts the whole PMOS half on the summing node and word 255 the whole
* NMOS half, so the converter's output against the summing node carries each
* half's current. Each is timed from its own ramp, as is the reference current
* on the bias cell's feedback node.
.control
save v(xcore.xbias.feedback) v(xcore.vdac) v(xcore.sum)
set startup = 0

* pmos half, word 0
alter vcode dc=0
tran 5n 30u 0 10n
let wave = v(xcore.xbias.feedback)
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let reference_us = time[k] * 1e6
set reference_p = $&reference_us
set feedback_v = $&final
let wave = v(xcore.vdac) - v(xcore.sum)
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let source_p_us = time[k] * 1e6
let source_p_ua = -final / 3125 * 1e6
echo "startup_source_p_us = $&source_p_us"
echo "source_p_ua = $&source_p_ua"
set source_p = $&source_p_us

* nmos half, word 255
alter vcode dc=255
tran 5n 30u 0 10n
let wave = v(xcore.xbias.feedback)
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let reference_us = max(time[k] * 1e6, $reference_p)
echo "startup_reference_us = $&reference_us"
let wave = v(xcore.vdac) - v(xcore.sum)
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let source_n_us = time[k] * 1e6
let source_n_ua = final / 3125 * 1e6
echo "startup_source_n_us = $&source_n_us"
echo "source_n_ua = $&source_n_ua"

let startup_us = max(max(reference_us, source_n_us), $source_p)
echo "startup_us = $&startup_us"
echo "feedback_v = $feedback_v"
.endc
.end
