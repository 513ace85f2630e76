dac_psrr
* The drawn configuration lists only the DAC halves, so the deck brings the other blocks
* itself; where they are listed cells, signoff drops these copies.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/iv_converter.spice
.include $ROOT/cells/sample_hold.spice

* supplies, reference and amplifier bias
vsupply supply 0 {vdd}
vripple vdd supply dc 0 ac 1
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

* converter
* supply ammeter for the converter's own current
vconverter vdd vdd_converter 0
xiv vdd_converter 0 sum vref out vnamp iv_converter

* sample-and-hold on out, s2 closed
* The top plate is held at vref as during auto-zero, the heaviest load on out.
xsample vdd 0 vin out top track sample_hold
vtrack track 0 0
vinput input 0 0.9
rinput input vin 1k
rtop top vref 1k

.control
save v(out) i(vconverter)
alter vcode dc=127
op
let iv_supply_ua = i(vconverter)*1e6
echo "iv_supply_ua = $&iv_supply_ua"
destroy all
let psrr_worst = 1000
foreach word 0 127 128 255
  alter vcode dc=$word
  ac lin 1 1meg 1meg
  let psrr_word = -db(v(out))
  echo "word $word: rejection $&psrr_word dB"
  if psrr_word < psrr_worst
    let psrr_worst = psrr_word
  end
  destroy all
end
echo "psrr_db = $&psrr_worst"
.endc
.end
