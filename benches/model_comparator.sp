model comparator: offset after auto-zero and noise with both halves idle, and the I-V loop's closed-loop bandwidth, loaded as in a trial
.include $ROOT/benches/model_circuit.inc
velement element 0 0
.include elements.inc
.include nodesets.inc

vinput input 0 0.9
rinput input vin 1k
vtrack track_source 0 0
rtrack track_source track 100
xsample vdd 0 vin vdac top track sample_hold
vtrip trip 0 0.9
rhold trip top 1g
vaz az_source 0 0
raz az_source az 100
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100
xcompare vdd 0 top vref sum vnamp az strobe dout comparator
cdout dout 0 10f

* test current for the loop's bandwidth, off in every other analysis
iprobe sum 0 dc 0 ac 0

.control
* the top plate that auto-zero leaves
save v(top)
alter vaz dc=@supply@
op
let top_zeroed = v(top)
set top_zeroed = $&top_zeroed
destroy all

* the second stage's output there with the auto-zero open, and its gain from the top plate
alter vaz dc=0
alter vtrip dc=$top_zeroed
save v(xcompare.second_a) v(xcompare.second_b)
op
let output_zeroed = v(xcompare.second_b) - v(xcompare.second_a)
set output_zeroed = $&output_zeroed
destroy all
alter vtrip ac=1
* 1 Hz: the top plate reaches vtrip through 1 GOhm and its 1 pF, a pole near 160 Hz
ac lin 1 1 1
let gain = mag(v(xcompare.second_b) - v(xcompare.second_a))
set gain = $&gain
destroy all

* output noise there; KLU breaks .noise, and the deck keeps Sparse
delete all
noise v(xcompare.second_b,xcompare.second_a) vtrip dec 20 100k 1g
setplot noise2
let output_noise = onoise_total
set output_noise = $&output_noise
destroy all
alter vtrip ac=0

* transresistance from a test current on sum, as the DAC's step sees it
alter iprobe ac=1
save v(vdac)
ac dec 40 100k 1g
let response = mag(v(vdac)) / mag(v(vdac)[0])
meas ac bandwidth when response=0.7071 fall=1
set bandwidth = $&bandwidth

echo "top_zeroed $top_zeroed"
echo "output_zeroed $output_zeroed"
echo "comparator_gain $gain"
echo "comparator_output_noise $output_noise"
echo "closed_loop_bandwidth $bandwidth"
.endc
.end
