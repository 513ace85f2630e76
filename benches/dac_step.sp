dac_step
* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u

* word and select patterns
vcode code 0 pwl(0 {low} 10n {low} 10.05n {high} 110n {high} 110.05n {low})
.param low=0 high=255
.include $ROOT/build/dac/select_sweep.inc

* dac and bias
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias
xdac_p vdd 0 sum vbp vbpc p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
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

* The word steps at 10 ns and back at 110 ns. Each final value is taken 93.75 ns
* after its step, at the next trial.
.control
save v(out) v(sum) v(vref)
tran 0.1n 210n
meas tran out_high find v(out) at=103.75n
meas tran out_low find v(out) at=203.75n
let error_up = abs(v(out)-out_high)
let error_down = abs(v(out)-out_low)
meas tran last_up when error_up=1.5625m cross=last from=10n to=103.75n
meas tran last_down when error_down=1.5625m cross=last from=110n to=203.75n
let settle_up_ns = (last_up-10.025n)*1e9
let settle_down_ns = (last_down-110.025n)*1e9
let settle_ns = max(settle_up_ns, settle_down_ns)
let sum_offset = abs(v(sum)-v(vref))
meas tran sum_excursion max sum_offset from=10n to=210n
let sum_excursion_mv = sum_excursion*1e3
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "sum_excursion_mv = $&sum_excursion_mv"
.endc
.end
