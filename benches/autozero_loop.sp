autozero_loop: preamplifier loop gain with az closed, sampling capacitor, switches and converter as load
* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias

* word 127, decoded into the 58 select nets
vcode code 0 127
.include $ROOT/build/dac/select_sweep.inc

* dac halves and converter, wired as in the core
xdac_p vdd 0 sum vbp vbpc dump_level p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2
+ p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1
+ p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1
+ p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xdac_n vdd 0 sum vbn vbnc n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2
+ n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1
+ n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1
+ n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half
xiv vdd 0 sum vref vdac vnamp iv_converter

* routing between the blocks, as in the core
cwire_vdac vdac 0 40f
cwire_sum sum 0 30f
cwire_vref vref 0 60f
cwire_vnamp vnamp 0 60f

* input source impedance as in the converter bench
vinput input 0 0.9
rinput input vin 1k

* The test signal reaches only the comparator's vref port, so that the bias
* and the converter stay still.
vtest test 0 0.9 ac 1
rtest test vref_compare 100

* controls through the logic's drive
vtrack track_source 0 {vdd}
rtrack track_source track 100
vaz az_source 0 {vdd}
raz az_source az 100
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100
xsample vdd 0 vin vdac top track sample_hold
xcompare vdd 0 top vref_compare sum vnamp az strobe dout comparator
cdout dout 0 10f

* The loop closes inside the comparator at its top port, where the pair's gate
* and the auto-zero switch meet, so the bench cannot cut it. The pair answers
* its differential input, so the loop gain is v(top)/(v(refin) - v(top)) in the
* closed loop. It is taken while tracking (s1 closed) and in reset (s2 closed),
* and the worse phase margin is printed.
.control
save v(top) v(xcompare.refin)
ac dec 50 1e4 1e10
let loop = v(top)/(v(xcompare.refin)-v(top))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac ugf_track when gain_db=0 cross=1
meas ac phase_track find phase_deg at=ugf_track
let margin = 180+phase_track
set margin_track = $&margin
set ugf_track = $&ugf_track
alter vtrack dc=0
ac dec 50 1e4 1e10
let loop = v(top)/(v(xcompare.refin)-v(top))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac ugf_reset when gain_db=0 cross=1
meas ac phase_reset find phase_deg at=ugf_reset
let pm_deg = min($margin_track, 180+phase_reset)
let ugf_mhz = min($ugf_track, ugf_reset)/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
