iv_loop
* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u

* word and select patterns
vcode code 0 {code}
.param code=0
.include $ROOT/build/dac/select_sweep.inc

* dac and bias
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias
xdac_p vdd 0 sum vbp vbpc p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xdac_n vdd 0 sum vbn vbnc n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half

* converter, injection at its reference input alone
vinject vref vref_amplifier dc 0 ac 1
xiv vdd 0 sum vref_amplifier out vnamp iv_converter

* sample-and-hold on out, s2 closed
* The top plate is held at vref as during auto-zero, the heaviest load on out.
xsample vdd 0 vin out top track sample_hold
vtrack track 0 0
vinput input 0 0.9
rinput input vin 1k
rtop top vref 1k

* The loop is closed inside the cell, so it is not cut. The injection reaches the
* loop only through the amplifier's non-inverting input, where v(sum)/v(vref_amplifier)
* is T/(1+T) for the loop gain T. A gain margin left at 99 dB means that the phase
* never reached -180 degrees below 10 GHz.
.control
save v(sum) v(vref_amplifier)
let pm_worst = 1000
let ugf_worst = 1e12
let gm_worst = 1000
foreach word 0 127 128 255
  alter vcode dc=$word
  ac dec 100 100k 10g
  let x = v(sum)/v(vref_amplifier)
  let t = x/(1-x)
  let tmag = db(t)
  let tphase = 180*cph(t)/pi
  meas ac ugf_hz when tmag=0
  meas ac phase_c find tphase when tmag=0
  let tmag180 = -99
  meas ac tmag180 find tmag when tphase=-180
  let pm_word = 180+phase_c
  let gm_word = -tmag180
  let ugf_word = ugf_hz/1e6
  echo "word $word: pm $&pm_word deg, ugf $&ugf_word MHz, gain margin $&gm_word dB"
  if pm_word < pm_worst
    let pm_worst = pm_word
  end
  if ugf_word < ugf_worst
    let ugf_worst = ugf_word
  end
  if gm_word < gm_worst
    let gm_worst = gm_word
  end
  destroy all
end
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_worst"
echo "gm_db = $&gm_worst"
.endc
.end
