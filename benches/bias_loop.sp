bias op-amp loop gain in its own loop with both dac halves as load
vsupply vdd 0 {vdd}

* reference and amplifier bias, through their source impedances
* The loop is closed inside the bias cell, so the injection is made at the
* amplifier's other input. For a differential pair a signal on vref is the
* series voltage injection of Middlebrook's method at the feedback gate, and
* a gate needs no current injection: T = H / (1 - H), H = v(feedback) / v(vref).
vreference reference_source 0 0.9 ac 1
rreference reference_source vref 100
ibias vdd ibias 10u

xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias
xp vdd 0 sum vbp vbpc dump_level
+ p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0
+ p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0
+ p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1
+ p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xn vdd 0 sum vbn vbnc
+ n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0
+ n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0
+ n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1
+ n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half
xiv vdd 0 sum vref out vnamp iv_converter

* full-scale pmos word, every p source on sum
vcode code 0 0
.include $ROOT/build/dac/select_sweep.inc

.control
save v(vref) v(xbias.feedback)
op
let error_mv = 1000 * (v(xbias.feedback) - v(vref))
echo "feedback_error_mv = $&error_mv"
ac dec 40 1 1g
let closed = v(xbias.feedback) / v(vref)
let loop_gain = closed / (1 - closed)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
