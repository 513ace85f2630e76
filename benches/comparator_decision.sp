comparator_decision: sample, auto-zero and two decisions 1 LSB either side of a DAC level
.param lsb=3.125m
.param cycle=31.25n
.param start=250n

.include cells/adc_core.spice

.option klu

* reference, amplifier bias and input source impedance
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u

* input 1 LSB above level 127, so 1 LSB below level 129
vinput input 0 {0.9+0.5*lsb}
rinput input vin 1k

* word, decoded into the 58 select nets
* The word is 127 while tracking and through the first trial, and steps to 129
* at the rising edge of cycle 11, so the level rises by 2 LSB and the DAC
* changes half.
vcode code 0 pwl(0 127 {start+11*cycle} 127 {start+11*cycle+0.3n} 129)
.include $ROOT/build/dac/select_sweep.inc

* logic controls, reset until cycle 0
vtrack track_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+8*cycle} {vdd} {start+8*cycle+0.2n} 0)
rtrack track_source track 100
vaz az_source 0 pwl(0 {vdd} {start+7.5*cycle} {vdd} {start+7.5*cycle+0.2n} 0)
raz az_source az 100
vstrobe strobe_source 0 pwl(0 0 {start+10.5*cycle} 0 {start+10.5*cycle+0.2n} {vdd}
+ {start+11.5*cycle} {vdd} {start+11.5*cycle+0.2n} 0 {start+13.5*cycle} 0
+ {start+13.5*cycle+0.2n} {vdd} {start+14.5*cycle} {vdd} {start+14.5*cycle+0.2n} 0)
rstrobe strobe_source strobe 100

xcore vdd 0 vdd 0 vin vref ibias track az strobe dout p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4
+ p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3
+ p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3
+ p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on n_out_sel7
+ n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6
+ n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6
+ n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1
+ n_fine0 n_half_on adc_core
* logic input and its wire
cdout dout 0 10f

* Each decision must reach the logic 28 ns after the rising edge of its strobe's
* cycle, so dout is read there.
.control
save v(dout) v(strobe) v(xcore.vdac) v(xcore.sum)
tran 20p 719n 0 0.1n
let half = @vsupply[dc]/2
meas tran first find v(dout) at=590.5n
meas tran second find v(dout) at=684.25n
meas tran delay_first trig v(strobe) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran delay_second trig v(strobe) val=$&half rise=2 targ v(dout) val=$&half fall=1
let decision_errors = (first lt half) + (second gt half)
let t_decision_ns = max(delay_first, delay_second)*1e9

* dac level against the summing node at each strobe, in LSB
* Levels 127 and 129 lie at -0.5 and 1.5 LSB.
let level = v(xcore.vdac) - v(xcore.sum)
meas tran level_first find level at=578n
meas tran level_second find level at=671.8n
let first_level_lsb = level_first/3.125m
let second_level_lsb = level_second/3.125m
echo "first_level_lsb = $&first_level_lsb"
echo "second_level_lsb = $&second_level_lsb"
echo "decision_errors = $&decision_errors"
echo "t_decision_ns = $&t_decision_ns"
.endc
.end
