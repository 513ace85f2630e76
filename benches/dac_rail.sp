dac_rail: level change at four words with 1 Ohm in every supply strap

.include cells/adc_core.spice

.option klu

* supply pads and straps
* The converter's own vdd and vss carry the I-V converter, the comparator, the
* sample-and-hold and the drivers; vdd_mirror and vss_mirror join the pads by
* straps of their own, as the pin table asks.
vsupply pad 0 {vdd}
rstrap_vdd pad vdd 1
rstrap_vss vss 0 1
rstrap_vdd_mirror pad vdd_mirror 1
rstrap_vss_mirror vss_mirror 0 1

* reference, amplifier bias and input
vreference reference 0 0.9
rreference reference vref 100
ibias pad ibias 10u
vinput input 0 0.9
rinput input vin 1k

* controls: tracking, auto-zero closed, latch in reset
vtrack track_source 0 {vdd}
rtrack track_source track 100
vaz az_source 0 {vdd}
raz az_source az 100
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100

* word, decoded into the 58 select nets
vcode code 0 0
.include $ROOT/build/dac/select_sweep.inc

xcore vdd vss vdd_mirror vss_mirror vin vref ibias track az strobe dout p_out_sel7 p_out_sel6
+ p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5
+ p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5
+ p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0
+ p_half_on n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0
+ n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0
+ n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0
+ n_fine3 n_fine2 n_fine1 n_fine0 n_half_on adc_core
cdout dout 0 10f

* The level is the DAC output against the summing node, as the comparator sees it.
* Each word is solved with the straps at 1 Ohm and again at 1 uOhm, and the
* change is printed in LSB of 3.125 mV.
.control
set worst = 0
foreach word 0 127 128 255
  alter vcode dc=$word
  alter rstrap_vdd = 1u
  alter rstrap_vss = 1u
  alter rstrap_vdd_mirror = 1u
  alter rstrap_vss_mirror = 1u
  op
  let level = v(xcore.vdac) - v(xcore.sum)
  set level_ideal = $&level
  destroy all
  alter rstrap_vdd = 1
  alter rstrap_vss = 1
  alter rstrap_vdd_mirror = 1
  alter rstrap_vss_mirror = 1
  op
  let change = (v(xcore.vdac) - v(xcore.sum) - $level_ideal)/3.125m
  let drop_vdd_mv = v(pad, vdd)*1e3
  let drop_vss_mv = v(vss)*1e3
  let drop_vdd_mirror_mv = v(pad, vdd_mirror)*1e3
  let drop_vss_mirror_mv = v(vss_mirror)*1e3
  echo "word $word: change $&change LSB, drops $&drop_vdd_mv mV vdd, $&drop_vss_mv mV vss, $&drop_vdd_mirror_mv mV vdd_mirror, $&drop_vss_mirror_mv mV vss_mirror"
  let size = abs(change)
  if size > $worst
    set worst = $&size
  end
  destroy all
end
let rail_error_max_lsb = $worst
echo "rail_error_max_lsb = $&rail_error_max_lsb"
.endc
.end
