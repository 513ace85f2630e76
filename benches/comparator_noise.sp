comparator_noise: preamplifier input-referred noise at its trip point in a trial, with the summing node's own noise, an estimate from .noise
* KLU breaks .noise, so the noise analyses switch to the sparse solver and the
* operating points of the bisection keep KLU, which solves them in less time.
.options klu

* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias

* word, decoded into the 58 select nets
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

* sample-and-hold in a trial, s1 open and s2 closed
* The operating point holds no charge on the boost capacitor, so s2's gate
* sits near 1.77 V at typical and not at vdac + vdd. Its resistance and noise
* read high, but its own share, about 7 uV rms at typical, moves the total by
* under 1 uV.
vinput input 0 0.9
rinput input vin 1k
vtrack track_source 0 0
rtrack track_source track 100
xsample vdd 0 vin vdac top track sample_hold

* The top plate floats during the trials, on the charge that the auto-zero
* left. A DC operating point has no such charge, so 1 GOhm to a source at the
* trip point stands in for it. Its pole lies near 160 Hz, and its own noise
* above 100 kHz is 1.5 uV rms at typical.
vtrip trip 0 0.9 ac 1
rhold trip top 1g

* az open, latch in reset
vaz az_source 0 0
raz az_source az 100
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100
xcompare vdd 0 top vref sum vnamp az strobe dout comparator
cdout dout 0 10f

* The trip point is where the second stage's outputs, the latch inputs, are
* equal, found by bisection of operating points (a DC sweep falls back to gmin
* stepping at every point) and a last linear step, which also gives the gain
* from the top plate. The noise between the outputs is integrated from
* 100 kHz, below which the auto-zero removes it (the top plate is refreshed
* every 1 us conversion), to 1 GHz, the StrongARM latch's input bandwidth. It is
* referred to the top plate by that gain. The top plate sees the converter's
* output through the sampling capacitor and the reference input sees the
* summing node, so the I-V converter's own noise, common to both, partly
* cancels. Words 0 and 255 put a whole DAC half's noise
* on the summing node.
.control
set noise_worst = 0
foreach word 0 255 127
  alter vcode dc=$word
  set low = 0.8
  set high = 1.0
  set output_low = 0
  set output_high = 0
  repeat 8
    let middle = ($low + $high) / 2
    alter vtrip dc=$&middle
    op
    let difference = v(xcompare.second_b) - v(xcompare.second_a)
    if difference > 0
      set low = $&middle
      set output_low = $&difference
    else
      set high = $&middle
      set output_high = $&difference
    end
    destroy all
  end
  * The last bracket, 0.8 mV wide, lies within the second stage's linear range.
  let gain = ($output_low - $output_high) / ($high - $low)
  let trip = $low + $output_low / gain
  set gain = $&gain
  set trip = $&trip
  if (trip < 0.801) | (trip > 0.999)
    echo "word $word: no trip point between 0.8 V and 1.0 V"
    set noise_worst = -1
  end

  alter vtrip dc=$trip
  option sparse
  * the last word lists every device's share
  if $word = 127
    noise v(xcompare.second_b,xcompare.second_a) vtrip dec 20 100k 1g 1
  else
    noise v(xcompare.second_b,xcompare.second_a) vtrip dec 20 100k 1g
  end
  option klu
  setplot noise2
  let noise_word = onoise_total / $gain * 1e6
  echo "word $word: trip point $trip V, gain $gain"
  echo "noise_uv_rms_word$word = $&noise_word"
  if ($noise_worst >= 0) & (noise_word > $noise_worst)
    set noise_worst = $&noise_word
  end
  if $word = 127
    let feedback_squared = 0
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a1.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a1.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a2.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a2.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a3.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a3.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a4.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a4.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a5.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a5.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a6.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a6.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a7.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a7.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_a8.x0.rbody^2 + onoise_total_r.xiv.xfeedback_a8.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b1.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b1.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b2.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b2.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b3.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b3.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b4.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b4.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b5.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b5.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b6.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b6.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b7.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b7.x0.rhead^2
    let feedback_squared = feedback_squared + onoise_total_r.xiv.xfeedback_b8.x0.rbody^2 + onoise_total_r.xiv.xfeedback_b8.x0.rhead^2
    let feedback_uv = sqrt(feedback_squared) / $gain * 1e6
    echo "feedback_resistor_noise_uv_rms = $&feedback_uv"
  end
  destroy all
end
echo "estimate from .noise, no transient noise, sampled kT/C noise not included"
echo "includes the summing node's and the converter output's noise from the I-V converter, both DAC halves and the bias"
if $noise_worst > 0
  echo "noise_uv_rms = $noise_worst"
end
.endc
.end
