comparator_decision: sample, auto-zero and two decisions 1 LSB either side of the level
.param lsb=3.125m
.param cycle=31.25n
.param start=250n

* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias

* dac output current into the converter
* Word 127 sources half a unit and word 129 sinks one and a half, so the level
* rises by 2 LSB at the rising edge of cycle 11.
idac sum 0 pwl(0 -0.5u {start+11*cycle} -0.5u {start+11*cycle+1n} 1.5u)
rdac sum 0 100meg
cdac sum 0 1p
xiv vdd 0 sum vref vdac vnamp iv_converter

* input 1 LSB above level 127, so 1 LSB below level 129
vinput input 0 {0.9+0.5*lsb}
rinput input vin 1k

* logic controls, reset until cycle 0
vtrack track_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+8*cycle} {vdd} {start+8*cycle+0.2n} 0)
rtrack track_source track 100
vaz az_source 0 pwl(0 {vdd} {start+7.5*cycle} {vdd} {start+7.5*cycle+0.2n} 0)
raz az_source az 100
vstrobe strobe_source 0 pwl(0 0 {start+10.5*cycle} 0 {start+10.5*cycle+0.2n} {vdd}
+ {start+11.5*cycle} {vdd} {start+11.5*cycle+0.2n} 0 {start+13.5*cycle} 0
+ {start+13.5*cycle+0.2n} {vdd} {start+14.5*cycle} {vdd} {start+14.5*cycle+0.2n} 0)
rstrobe strobe_source strobe 100

xsample vdd 0 vin vdac top track sample_hold
xcompare vdd 0 top vref sum vnamp az strobe dout comparator
* logic input and its wire
cdout dout 0 10f

* Each decision is read 28 ns after the rising edge of its cycle, where the
* logic loads it.
.control
save v(dout) v(strobe)
tran 20p 719n
let half = @vsupply[dc]/2
meas tran first find v(dout) at=590.5n
meas tran second find v(dout) at=684.25n
meas tran delay_first trig v(strobe) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran delay_second trig v(strobe) val=$&half rise=2 targ v(dout) val=$&half fall=1
let decision_errors = (first lt half) + (second gt half)
let t_decision_ns = max(delay_first, delay_second)*1e9
echo "decision_errors = $&decision_errors"
echo "t_decision_ns = $&t_decision_ns"
.endc
.end
