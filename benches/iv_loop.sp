iv_loop

* KLU gives the same margins as Sparse at typical, to 0.01 degree.
.option klu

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
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias
xdac_p vdd 0 sum vbp vbpc dump_level p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xdac_n vdd 0 sum vbn vbnc n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half

* converter, injection at its reference input alone
vinject vref vref_amplifier dc 0 ac 1
xiv vdd 0 sum vref_amplifier out vnamp iv_converter

* sample-and-hold on out, s2 closed
* The top plate is held at vref through 1 kOhm as during auto-zero, the heaviest
* load on out, and then left on 1 GOhm as during the trials. The preamplifier's
* gate, left out, would only add to the top plate's wiring.
xsample vdd 0 vin out top track sample_hold
vtrack track 0 0
vinput input 0 0.9
rinput input vin 1k
rtop top vref 1k

* The loop is closed inside the cell, so it is not cut. The injection reaches the
* loop only through the amplifier's non-inverting input, where v(sum)/v(vref_amplifier)
* is T/(1+T) for the loop gain T.
* The phase margin is read at the first unity crossing. The gain margin is the
* worst over every crossing of -180 degrees, found where the imaginary part of T
* changes sign with its real part negative. Where the phase never reaches -180
* degrees below 10 GHz, the word's gain margin is the loss at 10 GHz, a lower
* bound as long as the gain keeps falling, and the line says so.
* return_min_db is the least |1+T| above the first unity crossing; its inverse is
* the closed loop's peaking.
.control
save v(sum) v(vref_amplifier)
let pm_worst = 1000
let ugf_worst = 1e12
let gm_worst = 1000
let return_worst = 1000
foreach load 1k 1g
  alter rtop $load
  foreach word 0 127 128 255
    alter vcode dc=$word
    ac dec 50 100k 10g
    let x = v(sum)/v(vref_amplifier)
    let t = x/(1-x)
    let tmag = db(t)
    let tphase = 180*cph(t)/pi
    meas ac ugf_hz when tmag=0
    meas ac phase_c find tphase when tmag=0
    let return_db = db(mag(1+t))
    meas ac return_word min return_db from=ugf_hz
    let pm_word = 180+phase_c
    let ugf_word = ugf_hz/1e6
    let n = length(t)
    let i = 0
    let crossings = 0
    let gm_word = 1000
    while i < n-1
      if real(t[i]) < 0
        if imag(t[i])*imag(t[i+1]) <= 0
          let share = imag(t[i])/(imag(t[i])-imag(t[i+1]))
          let gain = -(tmag[i]+share*(tmag[i+1]-tmag[i]))
          let crossings = crossings+1
          if gain < gm_word
            let gm_word = gain
          end
        end
      end
      let i = i+1
    end
    if crossings eq 0
      let gm_word = -tmag[n-1]
      echo "load $load word $word: pm $&pm_word deg at $&ugf_word MHz, no -180 crossing below 10 GHz, gain margin at least $&gm_word dB, return $&return_word dB"
    else
      echo "load $load word $word: pm $&pm_word deg at $&ugf_word MHz, gain margin $&gm_word dB over $&crossings -180 crossings, return $&return_word dB"
    end
    if pm_word < pm_worst
      let pm_worst = pm_word
    end
    if ugf_word < ugf_worst
      let ugf_worst = ugf_word
    end
    if gm_word < gm_worst
      let gm_worst = gm_word
    end
    if return_word < return_worst
      let return_worst = return_word
    end
    destroy all
  end
end
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_worst"
echo "gm_db = $&gm_worst"
echo "return_min_db = $&return_worst"
.endc
.end
