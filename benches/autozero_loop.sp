autozero_loop: preamplifier loop gain with az closed, sampling capacitor and switches as load
* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias

* converter at word 127 drives the dac side of the sampling capacitor
idac sum 0 -0.5u
rdac sum 0 100meg
cdac sum 0 1p
xiv vdd 0 sum vref vdac vnamp iv_converter

* input source impedance as in the converter bench
vinput input 0 0.9
rinput input vin 1k

* The test signal reaches only the comparator's vref port, so that the bias
* and the converter stay still.
vtest test 0 0.9 ac 1
rtest test vref_compare 100

vtrack track 0 {vdd}
vaz az 0 {vdd}
vstrobe strobe 0 0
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
