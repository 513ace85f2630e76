comparator_decision: decisions after small and large DAC steps, three conversions
.param lsb=3.125m
.param cycle=31.25n
.param open=20n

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
* The word is 127 while tracking and through the first trial, and steps at the
* rising edge of cycle 11 to 129, so the level rises by 2 LSB and the DAC
* changes half.
vcode code 0 pwl(0 127 {open+3.5*cycle} 127 {open+3.5*cycle+0.3n} 129)
.include $ROOT/build/dac/select_sweep.inc

* logic controls from cycle 7 of a conversion on
* Each transient starts from an operating point that tracks the input at word
* 127 with az closed, so sampling and auto-zero have settled. The input switch's
* gate is not boosted there; its lvt pfet and the nfet at vdd less a threshold
* hold the bottom plate, which draws no current until az has opened.
* az opens at the falling edge in cycle 7, track ends at cycle 8 and the strobes
* rise at the falling edges in cycles 10 and 13.
vtrack track_source 0 pwl(0 {vdd} {open+0.5*cycle} {vdd} {open+0.5*cycle+0.2n} 0)
rtrack track_source track 100
vaz az_source 0 pwl(0 {vdd} {open} {vdd} {open+0.2n} 0)
raz az_source az 100
vstrobe strobe_source 0 pwl(0 0 {open+3*cycle} 0 {open+3*cycle+0.2n} {vdd}
+ {open+4*cycle} {vdd} {open+4*cycle+0.2n} 0 {open+6*cycle} 0
+ {open+6*cycle+0.2n} {vdd} {open+7*cycle} {vdd} {open+7*cycle+0.2n} 0)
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
* cycle, at 126.125 ns and 219.875 ns, so dout is read there. The level is the
* DAC output against the summing node just before each strobe, in LSB, where
* word W lies at W - 127.5.
.control
save v(dout) v(strobe) v(xcore.vdac) v(xcore.sum)
let half = @vsupply[dc]/2
let lsb = 3.125m
let step_start = 20n + 3.5*31.25n
let step_end = step_start + 0.3n

* Each delay is read on a copy of dout that is forced across at 224 ns, so a
* wrong decision reads as a long delay instead of a failed measure.

* 1 LSB either side of levels 127 and 129
tran 20p 225n 0 0.1n
meas tran first find v(dout) at=126.125n
meas tran second find v(dout) at=219.875n
let late = time gt 224n
let pre = time lt 207.6n
let rising = v(dout) + late*2*half
let falling = pre*2*half + (1 - pre)*v(dout) - late*4*half
meas tran delay_first trig v(strobe) val=$&half rise=1 targ rising val=$&half td=100n rise=1
meas tran delay_second trig v(strobe) val=$&half rise=2 targ falling val=$&half td=200n fall=1
let level = (v(xcore.vdac) - v(xcore.sum))/lsb
meas tran first_level_lsb find level at=113.65n
meas tran second_level_lsb find level at=207.4n
echo "first_level_lsb = $&first_level_lsb"
echo "second_level_lsb = $&second_level_lsb"
let errors = (first lt half) + (second gt half)
set errors_near = "$&errors"
let delay = max(delay_first, delay_second)
set delay_near = "$&delay"

* code 64: 0.5 LSB above level 63, after a decision below level 127
alter vinput dc = 0.7
alter @vcode[pwl] = [ 0 127 $&step_start 127 $&step_end 63 ]
tran 20p 225n 0 0.1n
meas tran first find v(dout) at=126.125n
meas tran second find v(dout) at=219.875n
let late = time gt 224n
let pre = time lt 207.6n
let rising = (1 - pre)*v(dout) + late*2*half
meas tran delay_second trig v(strobe) val=$&half rise=2 targ rising val=$&half td=200n rise=1
let level = (v(xcore.vdac) - v(xcore.sum))/lsb
meas tran level_down find level at=207.4n
let overdrive_down_lsb = (0.7 - 0.9)/lsb - level_down
echo "overdrive_down_lsb = $&overdrive_down_lsb"
let errors = (first gt half) + (second lt half)
set errors_down = "$&errors"
set delay_down = "$&delay_second"

* code 191: 0.5 LSB below level 191, after a decision above level 127
alter vinput dc = 1.096875
alter @vcode[pwl] = [ 0 127 $&step_start 127 $&step_end 191 ]
tran 20p 225n 0 0.1n
meas tran first find v(dout) at=126.125n
meas tran second find v(dout) at=219.875n
let late = time gt 224n
let pre = time lt 207.6n
let rising = v(dout) + late*2*half
let falling = pre*2*half + (1 - pre)*v(dout) - late*4*half
meas tran delay_first trig v(strobe) val=$&half rise=1 targ rising val=$&half td=100n rise=1
meas tran delay_second trig v(strobe) val=$&half rise=2 targ falling val=$&half td=200n fall=1
let level = (v(xcore.vdac) - v(xcore.sum))/lsb
meas tran level_up find level at=207.4n
let overdrive_up_lsb = (1.096875 - 0.9)/lsb - level_up
echo "overdrive_up_lsb = $&overdrive_up_lsb"
let errors = (first lt half) + (second gt half)
set errors_up = "$&errors"
let delay = max(delay_first, delay_second)
set delay_up = "$&delay"

let decision_errors = $errors_near + $errors_down + $errors_up
let t_decision_ns = max(max($delay_near, $delay_down), $delay_up)*1e9
echo "decision_errors = $&decision_errors"
echo "t_decision_ns = $&t_decision_ns"
.endc
.end
