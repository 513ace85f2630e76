comparator_noise: preamplifier input-referred noise at its trip point, an estimate from .noise
* KLU breaks .noise, so this deck keeps the sparse solver.
.options sparse

* supplies, reference and amplifier bias
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100
ibias vdd ibias 10u
xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias

* summing node as the converter holds it
rsum reference sum 100

* top plate source, moved to the trip point below
vtop top 0 0.9 ac 1

* az open, latch in reset
vaz az 0 0
vstrobe strobe 0 0
xcompare vdd 0 top vref sum vnamp az strobe dout comparator
cdout dout 0 10f

* The trip point is where the second stage's outputs, the latch inputs, are
* equal. The noise between them is integrated from 100 kHz, below which the
* auto-zero removes it (the top plate is refreshed every 1 us conversion), to
* 1 GHz, the StrongARM latch's input bandwidth; the preamplifier's own pole near
* 7 MHz sets the result. It is referred to the input by the gain at 100 kHz.
.control
dc vtop 0.8 1.0 0.0005
meas dc trip when v(xcompare.second_a)=v(xcompare.second_b) cross=1
alter vtop dc=$&trip
noise v(xcompare.second_b,xcompare.second_a) vtop dec 20 100k 1g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let noise_uv_rms = onoise_total/noise1.gain*1e6
echo "estimate from .noise, no transient noise"
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
