* switch gate driver
* A pmos switch is on with its gate low, so the strong pull-down turns it on
* within a nanosecond and the weak pull-up turns it off slowly: the new path
* conducts before the old one opens.
.subckt dac_p_half_driver vdd vss low in gate
xpull_up gate in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_down gate in low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_p_half_driver

* segment switch driver, the other way round
* The segment node is held only by the divider's 16 uA, so a source's tap
* must never join it to sum or the dump path while both switches conduct:
* a make-before-break handover pulled it 0.35 V down and cost 10 ns of
* settling. The strong pull-up opens the switch at once, the weak pull-down
* closes it after the source's other switch has opened.
.subckt dac_p_half_segment_driver vdd vss in gate
xpull_up gate in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down gate in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_p_half_segment_driver

* complement for the dump side
.subckt dac_p_half_inverter vdd vss in out
xpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_down out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_p_half_inverter

* one cascoded 16-unit source with its three switches
.subckt dac_p_half_source vdd vss sum segment vb vbc dump_level out_sel seg_sel dump_sel
* 1280 um2 near weak inversion, so vb sits high enough for the divider at
* fast_hot. Eight fingers of the drawn width, as the bias's mirror copies:
* the kit's models give a narrow finger another current at the same W/L.
xsource1 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource2 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource3 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource4 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource5 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource6 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource7 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource8 node vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt keeps vbc above 0.4 V at slow_cold, the width keeps vdsat near 0.1 V;
* four fingers as drawn
xcascode1 tap vbc node vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xcascode2 tap vbc node vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xcascode3 tap vbc node vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xcascode4 tap vbc node vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58

* switches, 30 mV at 19 uA, two fingers each as drawn
* Dumped current returns to vss. The dump switch's source, the cascode's
* drain, then rests one lvt threshold above vss, near or under the 0.9 V
* of the summing node and far below the cascode's saturation limit, so the
* source's drain does not move when the current changes path.
xout_switch1 sum out_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xout_switch2 sum out_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xseg_switch1 segment seg_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xseg_switch2 segment seg_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdump_switch1 vss dump_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdump_switch2 vss dump_gate tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58

* gate drivers
xout_driver vdd vss vss out_sel out_gate dac_p_half_driver
xseg_driver vdd vss seg_sel seg_gate dac_p_half_segment_driver
xdump_driver vdd vss dump_level dump_sel dump_gate dac_p_half_driver
.ends dac_p_half_source

* one divider output with its steering pair
* The dump switch turns on with its gate at dump_low, a quiet copy of vb, so
* its source and the dumped leg sit one lvt threshold above vb, near the
* 0.93 V of a leg on sum. A gate at vss left the dumped legs 0.25 V lower
* and 25 % richer in current at slow_cold. Switch width scales with the leg.
.subckt dac_p_half_steer vdd vss sum leg fine dump_low width=1
xfine_inverter vdd vss fine fine_n dac_p_half_inverter
xsum_driver vdd vss vss fine sum_gate dac_p_half_driver
xdump_driver vdd vss dump_low fine_n dump_gate dac_p_half_driver
xsum_switch sum sum_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
xdump_switch vss dump_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
.ends dac_p_half_steer

* the same pair for legs of 2 um and more, each switch two fingers as drawn
.subckt dac_p_half_steer_fingered vdd vss sum leg fine dump_low width=2
xfine_inverter vdd vss fine fine_n dac_p_half_inverter
xsum_driver vdd vss vss fine sum_gate dac_p_half_driver
xdump_driver vdd vss dump_low fine_n dump_gate dac_p_half_driver
xsum_switch1 sum sum_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width/2} l=0.35 ad={0.0725*width} as={0.145*width} pd={width/2+0.29} ps={width+0.58}
xsum_switch2 sum sum_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width/2} l=0.35 ad={0.0725*width} as={0.145*width} pd={width/2+0.29} ps={width+0.58}
xdump_switch1 vss dump_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width/2} l=0.35 ad={0.0725*width} as={0.145*width} pd={width/2+0.29} ps={width+0.58}
xdump_switch2 vss dump_gate leg vdd sky130_fd_pr__pfet_01v8_lvt w={width/2} l=0.35 ad={0.0725*width} as={0.145*width} pd={width/2+0.29} ps={width+0.58}
.ends dac_p_half_steer_fingered

.subckt dac_p_half vdd vss sum vb vbc dump_level out_sel7 out_sel6 out_sel5 out_sel4 out_sel3 out_sel2 out_sel1 out_sel0
+ seg_sel7 seg_sel6 seg_sel5 seg_sel4 seg_sel3 seg_sel2 seg_sel1 seg_sel0
+ dump_sel7 dump_sel6 dump_sel5 dump_sel4 dump_sel3 dump_sel2 dump_sel1 dump_sel0
+ fine3 fine2 fine1 fine0 half_on

* input buffers
xbuf_out7 out_sel7 vss vss vdd vdd out7 sky130_fd_sc_hd__buf_1
xbuf_out6 out_sel6 vss vss vdd vdd out6 sky130_fd_sc_hd__buf_1
xbuf_out5 out_sel5 vss vss vdd vdd out5 sky130_fd_sc_hd__buf_1
xbuf_out4 out_sel4 vss vss vdd vdd out4 sky130_fd_sc_hd__buf_1
xbuf_out3 out_sel3 vss vss vdd vdd out3 sky130_fd_sc_hd__buf_1
xbuf_out2 out_sel2 vss vss vdd vdd out2 sky130_fd_sc_hd__buf_1
xbuf_out1 out_sel1 vss vss vdd vdd out1 sky130_fd_sc_hd__buf_1
xbuf_out0 out_sel0 vss vss vdd vdd out0 sky130_fd_sc_hd__buf_1
xbuf_seg7 seg_sel7 vss vss vdd vdd seg7 sky130_fd_sc_hd__buf_1
xbuf_seg6 seg_sel6 vss vss vdd vdd seg6 sky130_fd_sc_hd__buf_1
xbuf_seg5 seg_sel5 vss vss vdd vdd seg5 sky130_fd_sc_hd__buf_1
xbuf_seg4 seg_sel4 vss vss vdd vdd seg4 sky130_fd_sc_hd__buf_1
xbuf_seg3 seg_sel3 vss vss vdd vdd seg3 sky130_fd_sc_hd__buf_1
xbuf_seg2 seg_sel2 vss vss vdd vdd seg2 sky130_fd_sc_hd__buf_1
xbuf_seg1 seg_sel1 vss vss vdd vdd seg1 sky130_fd_sc_hd__buf_1
xbuf_seg0 seg_sel0 vss vss vdd vdd seg0 sky130_fd_sc_hd__buf_1
xbuf_dump7 dump_sel7 vss vss vdd vdd dump7 sky130_fd_sc_hd__buf_1
xbuf_dump6 dump_sel6 vss vss vdd vdd dump6 sky130_fd_sc_hd__buf_1
xbuf_dump5 dump_sel5 vss vss vdd vdd dump5 sky130_fd_sc_hd__buf_1
xbuf_dump4 dump_sel4 vss vss vdd vdd dump4 sky130_fd_sc_hd__buf_1
xbuf_dump3 dump_sel3 vss vss vdd vdd dump3 sky130_fd_sc_hd__buf_1
xbuf_dump2 dump_sel2 vss vss vdd vdd dump2 sky130_fd_sc_hd__buf_1
xbuf_dump1 dump_sel1 vss vss vdd vdd dump1 sky130_fd_sc_hd__buf_1
xbuf_dump0 dump_sel0 vss vss vdd vdd dump0 sky130_fd_sc_hd__buf_1
xbuf_fine3 fine3 vss vss vdd vdd fine_buffered3 sky130_fd_sc_hd__buf_1
xbuf_fine2 fine2 vss vss vdd vdd fine_buffered2 sky130_fd_sc_hd__buf_1
xbuf_fine1 fine1 vss vss vdd vdd fine_buffered1 sky130_fd_sc_hd__buf_1
xbuf_fine0 fine0 vss vss vdd vdd fine_buffered0 sky130_fd_sc_hd__buf_1
xbuf_half half_on vss vss vdd vdd half_buffered sky130_fd_sc_hd__buf_1

* coarse sources
xsource7 vdd vss sum segment vb vbc dump_level out7 seg7 dump7 dac_p_half_source
xsource6 vdd vss sum segment vb vbc dump_level out6 seg6 dump6 dac_p_half_source
xsource5 vdd vss sum segment vb vbc dump_level out5 seg5 dump5 dac_p_half_source
xsource4 vdd vss sum segment vb vbc dump_level out4 seg4 dump4 dac_p_half_source
xsource3 vdd vss sum segment vb vbc dump_level out3 seg3 dump3 dac_p_half_source
xsource2 vdd vss sum segment vb vbc dump_level out2 seg2 dump2 dac_p_half_source
xsource1 vdd vss sum segment vb vbc dump_level out1 seg1 dump1 dac_p_half_source
xsource0 vdd vss sum segment vb vbc dump_level out0 seg0 dump0 dac_p_half_source

* binary divider, one unit a pair of fingers sharing a drain
* Its gates sit on dump_low, a quiet copy of vb, which places the segment node
* about 0.2 V under the cascode's source at every corner: both the cascode and
* the divider stay saturated, where vbc would starve the divider at slow_cold.
* On vb itself the segment node's moves at each step kicked the mirror line,
* and the bias loop took about 100 ns to bring it back.
* 5 % unit matching needs 8 um2, the length keeps the legs within 1 %
xdivider8a1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8a2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8b1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8b2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8c1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8c2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8d1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8d2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8e1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8e2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8f1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8f2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8g1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8g2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8h1 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider8h2 leg8 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4a1 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4a2 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4b1 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4b2 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4c1 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4c2 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4d1 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider4d2 leg4 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider2a1 leg2 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider2a2 leg2 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider2b1 leg2 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider2b2 leg2 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider11 leg1 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider12 leg1 dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
* the fifth output is always dumped
xdivider_spare1 spare dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdivider_spare2 spare dump_low segment vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58

* fine steering
xsteer3 vdd vss sum leg8 fine_buffered3 dump_low dac_p_half_steer_fingered width=8
xsteer2 vdd vss sum leg4 fine_buffered2 dump_low dac_p_half_steer_fingered width=4
xsteer1 vdd vss sum leg2 fine_buffered1 dump_low dac_p_half_steer_fingered width=2
xsteer0 vdd vss sum leg1 fine_buffered0 dump_low dac_p_half_steer width=1
* the spare unit always dumps, through a switch like the others
xspare_switch vss dump_low spare vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump gate and divider gate level
* vb through 85 kOhm and 2 pF, so driver and divider charge stays off the
* mirror line
xdump_low_filter vb dump_low vss sky130_fd_pr__res_high_po_0p35 l=75
xdump_low_decap vdd dump_low vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* half-unit, the source at the coarse current density
* 3 % needs 20 um2 at 0.5 uA
xhalf_source half_node vb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhalf_cascode half_tap vbc half_node vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhalf_steer vdd vss sum half_tap half_buffered dump_low dac_p_half_steer width=0.5

* mirror gate decoupling to vdd
* 7 pF a line, ten times its wiring
xdecap_vb_a vdd vb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vb_b vdd vb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vbc_a vdd vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vbc_b vdd vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire loads, from the drawn half's extraction
cwire_sum sum vss 73f
cwire_vb vb vss 610f
cwire_vbc vbc vss 130f
cwire_segment segment vss 100f
cwire_leg8 leg8 vss 43f
cwire_leg4 leg4 vss 46f
cwire_leg2 leg2 vss 36f
cwire_leg1 leg1 vss 25f
cwire_spare spare vss 19f
cwire_dump_low dump_low vss 120f
cwire_dump_level dump_level vss 23f
.ends dac_p_half
