* switch gate driver
* An nmos switch is on with its gate high, so the strong pull-up turns it on
* within a nanosecond and the weak pull-down turns it off slowly: the new path
* conducts before the old one opens.
.subckt dac_n_half_driver vdd vss in gate
xpull_up gate in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down gate in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_n_half_driver

* segment switch driver, the other way round
* The segment node is held only by the divider's 16 uA, so a source's tap
* must never join it to sum or the dump path while both switches conduct.
* The strong pull-down opens the switch at once, the weak pull-up closes it
* after the source's other switch has opened.
.subckt dac_n_half_segment_driver vdd vss in gate
xpull_up gate in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down gate in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_n_half_segment_driver

* complement ahead of each driver
.subckt dac_n_half_inverter vdd vss in out
xpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_down out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_n_half_inverter

* one cascoded 16-unit source with its three switches
.subckt dac_n_half_source vdd vss sum segment vb vbc out_sel seg_sel dump_sel
* 1.2 % unit matching needs 160 um2 at 16 uA. Eight fingers of the drawn
* width, as the bias's mirror copies: the kit's models give a narrow finger
* another current at the same W/L.
xsource1 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource4 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource5 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource6 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource7 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource8 node vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, under 0.1 V vdsat; four fingers as drawn
xcascode1 tap vbc node vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xcascode2 tap vbc node vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xcascode3 tap vbc node vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xcascode4 tap vbc node vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58

* switches, 30 mV at 19 uA, two fingers each as drawn
* Dumped current returns to vdd. The dump switch's source, the cascode's
* drain, then rests one lvt threshold under vdd, near or above the 0.9 V
* of the summing node and far above the cascode's saturation limit, so the
* source's drain does not move when the current changes path.
xout_switch1 sum out_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xout_switch2 sum out_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xseg_switch1 segment seg_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xseg_switch2 segment seg_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xdump_switch1 vdd dump_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xdump_switch2 vdd dump_gate tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* gate drivers
xout_inverter vdd vss out_sel out_n dac_n_half_inverter
xseg_inverter vdd vss seg_sel seg_n dac_n_half_inverter
xdump_inverter vdd vss dump_sel dump_n dac_n_half_inverter
xout_driver vdd vss out_n out_gate dac_n_half_driver
xseg_driver vdd vss seg_n seg_gate dac_n_half_segment_driver
xdump_driver vdd vss dump_n dump_gate dac_n_half_driver
.ends dac_n_half_source

* one divider output with its steering pair
.subckt dac_n_half_steer vdd vss sum leg fine
xfine_inverter vdd vss fine fine_n dac_n_half_inverter
xsum_driver vdd vss fine_n sum_gate dac_n_half_driver
xdump_driver vdd vss fine dump_gate dac_n_half_driver
xsum_switch1 sum sum_gate leg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xsum_switch2 sum sum_gate leg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xdump_switch1 vdd dump_gate leg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xdump_switch2 vdd dump_gate leg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends dac_n_half_steer

.subckt dac_n_half vdd vss sum vb vbc out_sel7 out_sel6 out_sel5 out_sel4 out_sel3 out_sel2 out_sel1 out_sel0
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
xsource7 vdd vss sum segment vb vbc out7 seg7 dump7 dac_n_half_source
xsource6 vdd vss sum segment vb vbc out6 seg6 dump6 dac_n_half_source
xsource5 vdd vss sum segment vb vbc out5 seg5 dump5 dac_n_half_source
xsource4 vdd vss sum segment vb vbc out4 seg4 dump4 dac_n_half_source
xsource3 vdd vss sum segment vb vbc out3 seg3 dump3 dac_n_half_source
xsource2 vdd vss sum segment vb vbc out2 seg2 dump2 dac_n_half_source
xsource1 vdd vss sum segment vb vbc out1 seg1 dump1 dac_n_half_source
xsource0 vdd vss sum segment vb vbc out0 seg0 dump0 dac_n_half_source

* binary divider, one unit a pair of fingers sharing a drain
* Its gates sit on vbc, so the segment node rides one lvt threshold under
* the cascode gate, where the cascode and the divider both stay saturated.
* 5 % unit matching needs 8 um2. The wide unit keeps vgs low for the
* cascode, and the long one keeps dumped and summed legs within 1 %.
xdivider8a1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8a2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8b1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8b2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8c1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8c2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8d1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8d2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8e1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8e2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8f1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8f2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8g1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8g2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8h1 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider8h2 leg8 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4a1 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4a2 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4b1 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4b2 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4c1 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4c2 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4d1 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider4d2 leg4 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider2a1 leg2 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider2a2 leg2 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider2b1 leg2 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider2b2 leg2 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider11 leg1 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider12 leg1 vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider_spare1 spare vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdivider_spare2 spare vbc segment vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=2.32 pd=8.29 ps=16.58

* fine steering
xsteer3 vdd vss sum leg8 fine_buffered3 dac_n_half_steer
xsteer2 vdd vss sum leg4 fine_buffered2 dac_n_half_steer
xsteer1 vdd vss sum leg2 fine_buffered1 dac_n_half_steer
xsteer0 vdd vss sum leg1 fine_buffered0 dac_n_half_steer
* the spare unit always dumps, through a switch like the others
xspare_switch vdd vdd spare vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-unit, the source at the coarse current density
* 3 % needs 5 um2 at 0.5 uA
xhalf_source half_node vb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf_cascode half_tap vbc half_node vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf_steer vdd vss sum half_tap half_buffered dac_n_half_steer

* mirror gate decoupling to vss
* 7 pF a line, about thirty times its wiring
xdecap_vb_a vss vb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vb_b vss vb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vbc_a vss vbc vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap_vbc_b vss vbc vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire loads, from the drawn half's extraction
cwire_sum sum vss 53f
cwire_vb vb vss 250f
cwire_vbc vbc vss 120f
cwire_segment segment vss 82f
cwire_leg8 leg8 vss 38f
cwire_leg4 leg4 vss 36f
cwire_leg2 leg2 vss 27f
cwire_leg1 leg1 vss 20f
cwire_spare spare vss 14f
.ends dac_n_half
