switch_resistance: on-resistance of the sampling switches s1 and s2 over the input range, bootstrap charged
.param cycle=1u

* input through the converter bench's source impedance
* It rests at 0.3 V and ramps to 1.5 V in the fourth track phase.
vinput input 0 pwl(0 0.3 {3*cycle+100n} 0.3 {3*cycle+140n} 1.5)
rinput input vin 1k

* converter output through about its closed-loop output impedance
* It rests at 0.3 V and ramps to 1.5 V late in the fourth hold phase.
vdac dac_source 0 pwl(0 0.3 {3*cycle+900n} 0.3 {3*cycle+940n} 1.5)
rdac dac_source vdac 100

* top plate held at the preamplifier's trip point, as by the auto-zero
* The current through this source leaves out what the bottom plate's own
* parasitics take, so the resistance reads a few percent high. The current into
* vin overstates the switch's current instead, by the boosted gate's charging,
* and gave 6 % less in a hand run at slow_hot.
vtop top 0 0.9

* track high for 250 ns of each 1 us conversion, through the logic's drive
vtrack track_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 250n {cycle})
rtrack track_source track 100

vsupply vdd 0 {vdd}
xsample vdd 0 vin vdac top track sample_hold

* the boost capacitors start empty, as at power-up
.ic v(xsample.xswitch_input.boost_top)=0 v(xsample.xswitch_input.boost_bottom)=0
.ic v(xsample.xswitch_dac.boost_top)=0 v(xsample.xswitch_dac.boost_bottom)=0

* Three conversions charge both boost capacitors through the cell's own
* phases. In the fourth, vin ramps while s1 is closed and vdac ramps 600 ns
* into the hold while s2 is closed, at 30 mV/ns, so about 30 uA flows through
* the switch and its drop is a few millivolts. The resistance is read where
* the driven port lies within 0.5 V to 1.3 V.
.control
save v(vin) v(vdac) v(xsample.bottom) i(vtop)
tran 0.1n 3.96u 0 0.1n
let current = i(vtop)

let window1 = (time gt 3.1u) * (time lt 3.3u) * (v(vin) ge 0.5) * (v(vin) le 1.3)
let r1 = (v(vin) - v(xsample.bottom)) / (current + 1 - window1)
let s1_ron_max_ohm = vecmax(r1 * window1)
let s1_ron_min_ohm = vecmin(r1 * window1 + 1e6 * (1 - window1))

let window2 = (time gt 3.9u) * (v(vdac) ge 0.5) * (v(vdac) le 1.3)
let r2 = (v(vdac) - v(xsample.bottom)) / (current + 1 - window2)
let s2_ron_max_ohm = vecmax(r2 * window2)
let s2_ron_min_ohm = vecmin(r2 * window2 + 1e6 * (1 - window2))

let ron_max_ohm = max(s1_ron_max_ohm, s2_ron_max_ohm)
echo "s1_ron_min_ohm = $&s1_ron_min_ohm"
echo "s1_ron_max_ohm = $&s1_ron_max_ohm"
echo "s2_ron_min_ohm = $&s2_ron_min_ohm"
echo "s2_ron_max_ohm = $&s2_ron_max_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
