bias start-up from a 1 us supply ramp
* The reference and the 10 uA bias ramp with the supply, from zero.
vsupply vdd 0 pwl 0 0 1u {vdd}
vground vss 0 0
vreference reference_source 0 pwl 0 0 1u 0.9
rreference reference_source vref 100
ibias vdd ibias pwl 0 0 1u 10u

xbias vdd vss vref ibias vbp vbpc vbn vbnc vnamp bias

* each half at full scale into a 0.9 V load, its selects tied to the rails
vload_p load_p 0 0.9
vload_n load_n 0 0.9
xp vdd vss load_p vbp vbpc
+ vss vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd dac_p_half
xn vdd vss load_n vbn vbnc
+ vss vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd dac_n_half

.control
save v(xbias.feedback) i(vload_p) i(vload_n)
tran 5n 30u 0 10n
let reference = v(xbias.feedback)
let source_p = -i(vload_p)
let source_n = i(vload_n)

* last time each current is more than 1 % from its final value
let startup = 0
let wave = reference
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let reference_us = time[k] * 1e6
echo "startup_reference_us = $&reference_us"
if reference_us > startup
  let startup = reference_us
end
let wave = source_p
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let source_p_us = time[k] * 1e6
echo "startup_source_p_us = $&source_p_us"
if source_p_us > startup
  let startup = source_p_us
end
let wave = source_n
let final = wave[length(wave) - 1]
let k = length(wave) - 1
while k > 0
  if abs(wave[k] / final - 1) > 0.01
    break
  end
  let k = k - 1
end
let source_n_us = time[k] * 1e6
echo "startup_source_n_us = $&source_n_us"
if source_n_us > startup
  let startup = source_n_us
end
echo "startup_us = $&startup"
let final_feedback_v = reference[length(reference) - 1]
echo "feedback_v = $&final_feedback_v"
.endc
.end
