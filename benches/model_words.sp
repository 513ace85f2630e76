model words: the 256 DAC levels through the switch decoder, apart from the elements
.include $ROOT/benches/model_circuit.inc
vcode code 0 127
.include $ROOT/build/dac/select_sweep.inc
.include nodesets.inc

.control
* each half in a sweep of its own, from the idle operating point
save v(vdac)
foreach first 0 128
  let last = $first + 127
  dc vcode $first $&last 1
  if length(v(vdac)) <> 128
    echo "model_words: the sweep from word $first stopped"
    quit 1
  end
  wrdata transistor_levels.txt v(vdac)
  set appendwrite
  destroy all
end
.endc
.end
