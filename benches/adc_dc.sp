adc_dc: transistor converter with its logic in d_cosim, eight DC inputs and a supply square wave

.include cells/adc_core.spice
.include build/adc_dc/stimulus.inc

* KLU factors the matrix in a quarter of Sparse's time on the extracted halves, with the same
* steps and iterations.
.option klu

* reference, amplifier bias and input source impedance
vreference vref_source 0 0.9
rreference vref_source vref 100
iamplifier vdd ibias 10u
rinput input_source vin 1k

* 32 MHz clock with rising edges at (n + 0.5) periods
vclock clock_analog 0 pulse(0 {vdd} 15.525n 0.2n 0.2n 15.425n 31.25n)

xcore vdd 0 vdd 0 vin vref ibias track_analog az_analog strobe_analog dout p_out_sel7_analog
+ p_out_sel6_analog p_out_sel5_analog p_out_sel4_analog p_out_sel3_analog p_out_sel2_analog
+ p_out_sel1_analog p_out_sel0_analog p_seg_sel7_analog p_seg_sel6_analog p_seg_sel5_analog
+ p_seg_sel4_analog p_seg_sel3_analog p_seg_sel2_analog p_seg_sel1_analog p_seg_sel0_analog
+ p_dump_sel7_analog p_dump_sel6_analog p_dump_sel5_analog p_dump_sel4_analog p_dump_sel3_analog
+ p_dump_sel2_analog p_dump_sel1_analog p_dump_sel0_analog p_fine3_analog p_fine2_analog
+ p_fine1_analog p_fine0_analog p_half_on_analog n_out_sel7_analog n_out_sel6_analog
+ n_out_sel5_analog n_out_sel4_analog n_out_sel3_analog n_out_sel2_analog n_out_sel1_analog
+ n_out_sel0_analog n_seg_sel7_analog n_seg_sel6_analog n_seg_sel5_analog n_seg_sel4_analog
+ n_seg_sel3_analog n_seg_sel2_analog n_seg_sel1_analog n_seg_sel0_analog n_dump_sel7_analog
+ n_dump_sel6_analog n_dump_sel5_analog n_dump_sel4_analog n_dump_sel3_analog n_dump_sel2_analog
+ n_dump_sel1_analog n_dump_sel0_analog n_fine3_analog n_fine2_analog n_fine1_analog n_fine0_analog
+ n_half_on_analog adc_core

* logic
abridge_in [clock_analog reset_analog dout] [clk rst_n comp] input_bridge
.model input_bridge adc_bridge(in_low=0.8 in_high=1.0 rise_delay=20p fall_delay=20p)
alogic [comp rst_n clk] [ d7 d6 d5 d4 d3 d2 d1 d0 valid track az strobe p_out_sel7 p_out_sel6
+ p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5
+ p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5
+ p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0
+ p_half_on n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0
+ n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0
+ n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0
+ n_fine3 n_fine2 n_fine1 n_fine0 n_half_on ] adc_logic
.model adc_logic d_cosim simulation="$ROOT/build/cosim/adc_logic_cosim.so"
* the bridges stand for the select registers' clock-to-output delay and edges
abridge_out [ track az strobe p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2
+ p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1
+ p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1
+ p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4
+ n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3
+ n_seg_sel2 n_seg_sel1 n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3
+ n_dump_sel2 n_dump_sel1 n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on ] [ track_analog
+ az_analog strobe_analog p_out_sel7_analog p_out_sel6_analog p_out_sel5_analog p_out_sel4_analog
+ p_out_sel3_analog p_out_sel2_analog p_out_sel1_analog p_out_sel0_analog p_seg_sel7_analog
+ p_seg_sel6_analog p_seg_sel5_analog p_seg_sel4_analog p_seg_sel3_analog p_seg_sel2_analog
+ p_seg_sel1_analog p_seg_sel0_analog p_dump_sel7_analog p_dump_sel6_analog p_dump_sel5_analog
+ p_dump_sel4_analog p_dump_sel3_analog p_dump_sel2_analog p_dump_sel1_analog p_dump_sel0_analog
+ p_fine3_analog p_fine2_analog p_fine1_analog p_fine0_analog p_half_on_analog n_out_sel7_analog
+ n_out_sel6_analog n_out_sel5_analog n_out_sel4_analog n_out_sel3_analog n_out_sel2_analog
+ n_out_sel1_analog n_out_sel0_analog n_seg_sel7_analog n_seg_sel6_analog n_seg_sel5_analog
+ n_seg_sel4_analog n_seg_sel3_analog n_seg_sel2_analog n_seg_sel1_analog n_seg_sel0_analog
+ n_dump_sel7_analog n_dump_sel6_analog n_dump_sel5_analog n_dump_sel4_analog n_dump_sel3_analog
+ n_dump_sel2_analog n_dump_sel1_analog n_dump_sel0_analog n_fine3_analog n_fine2_analog
+ n_fine1_analog n_fine0_analog n_half_on_analog ] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
abridge_probe [valid d7 d6 d5 d4 d3 d2 d1 d0 ] [valid_probe d7_probe d6_probe d5_probe d4_probe
+ d3_probe d2_probe d1_probe d0_probe ] probe_bridge
.model probe_bridge dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* the bootstrap capacitors start empty, as at power-up
.ic v(xcore.xsample.xswitch_input.boost_top)=0 v(xcore.xsample.xswitch_input.boost_bottom)=0
.ic v(xcore.xsample.xswitch_dac.boost_top)=0 v(xcore.xsample.xswitch_dac.boost_bottom)=0

.control
set wr_singlescale
save valid_probe d7_probe d6_probe d5_probe d4_probe d3_probe d2_probe d1_probe d0_probe vdd vsupply#branch
* XSPICE lowers trtol from 7 to 1 for the logic and its bridges, and xtrtol restores the 7 that
* every other bench runs at. The 10 ns step limit lifts the 1 ns that the print step sets, and
* truncation error still sets the step wherever a node moves.
set xtrtol=7
tran 1n $&stop_time 0 10n
* power over the quiet conversions
let supply_power = -v(vdd) * vsupply#branch
meas tran average_power avg supply_power from=$&quiet_start to=$&quiet_stop
let power_mw = average_power * 1e3
echo "power_mw = $&power_mw"
wrdata adc_dc_codes.txt valid_probe d7_probe d6_probe d5_probe d4_probe d3_probe d2_probe d1_probe d0_probe
.endc
.end
