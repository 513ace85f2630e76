dac linearity over 256 codes with the real bias and i-v converter
vsupply vdd 0 {vdd}

* reference and amplifier bias, through their source impedances
vreference reference_source 0 0.9
rreference reference_source vref 100
ibias vdd ibias 10u

xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp dump_level bias
xp vdd 0 sum vbp vbpc dump_level
+ p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0
+ p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0
+ p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1
+ p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xn vdd 0 sum vbn vbnc
+ n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1 n_out_sel0
+ n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0
+ n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1
+ n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half
xiv vdd 0 sum vref out vnamp iv_converter

* word, decoded into the 58 select nets
vcode code 0 127
.include $ROOT/build/dac/select_sweep.inc

* starting point
* From rest these loops of high gain need gmin stepping. Nodesets on the nets
* that do not move with the word start each sweep and any word solved again
* near that point. They are set to the operating point that the run first
* finds at word 127.
.param start_vbp=0
.param start_vbpc=0
.param start_vbn=0
.param start_vbnc=0
.param start_vnamp=0
.param start_xbias_feedback=0
.param start_xbias_load=0
.param start_xbias_tail=0
.param start_xbias_replica_gate=0
.param start_xiv_pbias=0
.param start_xiv_pcascode=0
.param start_xiv_ncascode=0
.param start_xiv_abn=0
.param start_xiv_abp=0
.param start_xiv_replica_n=0
.param start_xiv_replica_p=0
.param start_xiv_source_a=0
.param start_xiv_source_b=0
.param start_xiv_fold_a=0
.param start_xiv_mirror=0
.param start_xiv_cascode_a=0
.param start_xiv_cascode_b=0
.param start_sum=0
.param start_xp_xsource0_node=0
.param start_xp_xsource1_node=0
.param start_xp_xsource2_node=0
.param start_xp_xsource3_node=0
.param start_xp_xsource4_node=0
.param start_xp_xsource5_node=0
.param start_xp_xsource6_node=0
.param start_xp_xsource7_node=0
.param start_xp_segment=0
.param start_xp_half_node=0
.param start_xn_xsource0_node=0
.param start_xn_xsource1_node=0
.param start_xn_xsource2_node=0
.param start_xn_xsource3_node=0
.param start_xn_xsource4_node=0
.param start_xn_xsource5_node=0
.param start_xn_xsource6_node=0
.param start_xn_xsource7_node=0
.param start_xn_segment=0
.param start_xn_half_node=0
.param start_xp_dump_low=0
.nodeset v(vbp)={start_vbp} v(vbpc)={start_vbpc} v(vbn)={start_vbn} v(vbnc)={start_vbnc}
.nodeset v(vnamp)={start_vnamp} v(xbias.feedback)={start_xbias_feedback} v(xbias.load)={start_xbias_load} v(xbias.tail)={start_xbias_tail}
.nodeset v(xbias.replica_gate)={start_xbias_replica_gate} v(xiv.pbias)={start_xiv_pbias} v(xiv.pcascode)={start_xiv_pcascode} v(xiv.ncascode)={start_xiv_ncascode}
.nodeset v(xiv.abn)={start_xiv_abn} v(xiv.abp)={start_xiv_abp} v(xiv.replica_n)={start_xiv_replica_n} v(xiv.replica_p)={start_xiv_replica_p}
.nodeset v(xiv.source_a)={start_xiv_source_a} v(xiv.source_b)={start_xiv_source_b} v(xiv.fold_a)={start_xiv_fold_a} v(xiv.mirror)={start_xiv_mirror}
.nodeset v(xiv.cascode_a)={start_xiv_cascode_a} v(xiv.cascode_b)={start_xiv_cascode_b} v(sum)={start_sum} v(xp.xsource0.node)={start_xp_xsource0_node}
.nodeset v(xp.xsource1.node)={start_xp_xsource1_node} v(xp.xsource2.node)={start_xp_xsource2_node} v(xp.xsource3.node)={start_xp_xsource3_node} v(xp.xsource4.node)={start_xp_xsource4_node}
.nodeset v(xp.xsource5.node)={start_xp_xsource5_node} v(xp.xsource6.node)={start_xp_xsource6_node} v(xp.xsource7.node)={start_xp_xsource7_node} v(xp.segment)={start_xp_segment}
.nodeset v(xp.half_node)={start_xp_half_node} v(xn.xsource0.node)={start_xn_xsource0_node} v(xn.xsource1.node)={start_xn_xsource1_node} v(xn.xsource2.node)={start_xn_xsource2_node}
.nodeset v(xn.xsource3.node)={start_xn_xsource3_node} v(xn.xsource4.node)={start_xn_xsource4_node} v(xn.xsource5.node)={start_xn_xsource5_node} v(xn.xsource6.node)={start_xn_xsource6_node}
.nodeset v(xn.xsource7.node)={start_xn_xsource7_node} v(xn.segment)={start_xn_segment} v(xn.half_node)={start_xn_half_node} v(xp.dump_low)={start_xp_dump_low}

* saturation probes
* Each probe is a copy of a cell device whose terminals follow the cell's
* nets through controlled sources, so vdsat is read from the deck's own
* devices and the deck serves the extracted halves unchanged.
eprobe_xp_xsource0_node probe_xp_xsource0_node 0 xp.xsource0.node 0 1
eprobe_xp_xsource0_tap probe_xp_xsource0_tap 0 xp.xsource0.tap 0 1
eprobe_xp_xsource1_node probe_xp_xsource1_node 0 xp.xsource1.node 0 1
eprobe_xp_xsource1_tap probe_xp_xsource1_tap 0 xp.xsource1.tap 0 1
eprobe_xp_xsource2_node probe_xp_xsource2_node 0 xp.xsource2.node 0 1
eprobe_xp_xsource2_tap probe_xp_xsource2_tap 0 xp.xsource2.tap 0 1
eprobe_xp_xsource3_node probe_xp_xsource3_node 0 xp.xsource3.node 0 1
eprobe_xp_xsource3_tap probe_xp_xsource3_tap 0 xp.xsource3.tap 0 1
eprobe_xp_xsource4_node probe_xp_xsource4_node 0 xp.xsource4.node 0 1
eprobe_xp_xsource4_tap probe_xp_xsource4_tap 0 xp.xsource4.tap 0 1
eprobe_xp_xsource5_node probe_xp_xsource5_node 0 xp.xsource5.node 0 1
eprobe_xp_xsource5_tap probe_xp_xsource5_tap 0 xp.xsource5.tap 0 1
eprobe_xp_xsource6_node probe_xp_xsource6_node 0 xp.xsource6.node 0 1
eprobe_xp_xsource6_tap probe_xp_xsource6_tap 0 xp.xsource6.tap 0 1
eprobe_xp_xsource7_node probe_xp_xsource7_node 0 xp.xsource7.node 0 1
eprobe_xp_xsource7_tap probe_xp_xsource7_tap 0 xp.xsource7.tap 0 1
eprobe_xp_leg8 probe_xp_leg8 0 xp.leg8 0 1
eprobe_xp_segment probe_xp_segment 0 xp.segment 0 1
eprobe_xp_leg4 probe_xp_leg4 0 xp.leg4 0 1
eprobe_xp_leg2 probe_xp_leg2 0 xp.leg2 0 1
eprobe_xp_leg1 probe_xp_leg1 0 xp.leg1 0 1
eprobe_xp_spare probe_xp_spare 0 xp.spare 0 1
eprobe_xp_half_node probe_xp_half_node 0 xp.half_node 0 1
eprobe_xp_half_tap probe_xp_half_tap 0 xp.half_tap 0 1
eprobe_xn_xsource0_node probe_xn_xsource0_node 0 xn.xsource0.node 0 1
eprobe_xn_xsource0_tap probe_xn_xsource0_tap 0 xn.xsource0.tap 0 1
eprobe_xn_xsource1_node probe_xn_xsource1_node 0 xn.xsource1.node 0 1
eprobe_xn_xsource1_tap probe_xn_xsource1_tap 0 xn.xsource1.tap 0 1
eprobe_xn_xsource2_node probe_xn_xsource2_node 0 xn.xsource2.node 0 1
eprobe_xn_xsource2_tap probe_xn_xsource2_tap 0 xn.xsource2.tap 0 1
eprobe_xn_xsource3_node probe_xn_xsource3_node 0 xn.xsource3.node 0 1
eprobe_xn_xsource3_tap probe_xn_xsource3_tap 0 xn.xsource3.tap 0 1
eprobe_xn_xsource4_node probe_xn_xsource4_node 0 xn.xsource4.node 0 1
eprobe_xn_xsource4_tap probe_xn_xsource4_tap 0 xn.xsource4.tap 0 1
eprobe_xn_xsource5_node probe_xn_xsource5_node 0 xn.xsource5.node 0 1
eprobe_xn_xsource5_tap probe_xn_xsource5_tap 0 xn.xsource5.tap 0 1
eprobe_xn_xsource6_node probe_xn_xsource6_node 0 xn.xsource6.node 0 1
eprobe_xn_xsource6_tap probe_xn_xsource6_tap 0 xn.xsource6.tap 0 1
eprobe_xn_xsource7_node probe_xn_xsource7_node 0 xn.xsource7.node 0 1
eprobe_xn_xsource7_tap probe_xn_xsource7_tap 0 xn.xsource7.tap 0 1
eprobe_xn_leg8 probe_xn_leg8 0 xn.leg8 0 1
eprobe_xn_segment probe_xn_segment 0 xn.segment 0 1
eprobe_xn_leg4 probe_xn_leg4 0 xn.leg4 0 1
eprobe_xn_leg2 probe_xn_leg2 0 xn.leg2 0 1
eprobe_xn_leg1 probe_xn_leg1 0 xn.leg1 0 1
eprobe_xn_spare probe_xn_spare 0 xn.spare 0 1
eprobe_xn_half_node probe_xn_half_node 0 xn.half_node 0 1
eprobe_xn_half_tap probe_xn_half_tap 0 xn.half_tap 0 1
xprobe_p_source0 probe_xp_xsource0_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode0 probe_xp_xsource0_tap vbpc probe_xp_xsource0_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source1 probe_xp_xsource1_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode1 probe_xp_xsource1_tap vbpc probe_xp_xsource1_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source2 probe_xp_xsource2_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode2 probe_xp_xsource2_tap vbpc probe_xp_xsource2_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source3 probe_xp_xsource3_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode3 probe_xp_xsource3_tap vbpc probe_xp_xsource3_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source4 probe_xp_xsource4_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode4 probe_xp_xsource4_tap vbpc probe_xp_xsource4_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source5 probe_xp_xsource5_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode5 probe_xp_xsource5_tap vbpc probe_xp_xsource5_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source6 probe_xp_xsource6_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode6 probe_xp_xsource6_tap vbpc probe_xp_xsource6_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_source7 probe_xp_xsource7_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprobe_p_cascode7 probe_xp_xsource7_tap vbpc probe_xp_xsource7_node vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprobe_p_divider_leg8 probe_xp_leg8 vbp probe_xp_segment vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_p_divider_leg4 probe_xp_leg4 vbp probe_xp_segment vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_p_divider_leg2 probe_xp_leg2 vbp probe_xp_segment vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_p_divider_leg1 probe_xp_leg1 vbp probe_xp_segment vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_p_divider_spare probe_xp_spare vbp probe_xp_segment vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprobe_p_half_source probe_xp_half_node vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprobe_p_half_cascode probe_xp_half_tap vbpc probe_xp_half_node vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xprobe_n_source0 probe_xn_xsource0_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode0 probe_xn_xsource0_tap vbnc probe_xn_xsource0_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source1 probe_xn_xsource1_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode1 probe_xn_xsource1_tap vbnc probe_xn_xsource1_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source2 probe_xn_xsource2_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode2 probe_xn_xsource2_tap vbnc probe_xn_xsource2_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source3 probe_xn_xsource3_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode3 probe_xn_xsource3_tap vbnc probe_xn_xsource3_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source4 probe_xn_xsource4_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode4 probe_xn_xsource4_tap vbnc probe_xn_xsource4_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source5 probe_xn_xsource5_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode5 probe_xn_xsource5_tap vbnc probe_xn_xsource5_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source6 probe_xn_xsource6_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode6 probe_xn_xsource6_tap vbnc probe_xn_xsource6_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_source7 probe_xn_xsource7_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n_cascode7 probe_xn_xsource7_tap vbnc probe_xn_xsource7_node 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_divider_leg8 probe_xn_leg8 vbnc probe_xn_segment 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_divider_leg4 probe_xn_leg4 vbnc probe_xn_segment 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_divider_leg2 probe_xn_leg2 vbnc probe_xn_segment 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_divider_leg1 probe_xn_leg1 vbnc probe_xn_segment 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_divider_spare probe_xn_spare vbnc probe_xn_segment 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprobe_n_half_source probe_xn_half_node vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprobe_n_half_cascode probe_xn_half_tap vbnc probe_xn_half_node 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
* starting point at word 127, from a short transient out of rest
optran 0 0 0 100n 20u 0
op
alterparam start_vbp=$&v(vbp)
alterparam start_vbpc=$&v(vbpc)
alterparam start_vbn=$&v(vbn)
alterparam start_vbnc=$&v(vbnc)
alterparam start_vnamp=$&v(vnamp)
alterparam start_xbias_feedback=$&v(xbias.feedback)
alterparam start_xbias_load=$&v(xbias.load)
alterparam start_xbias_tail=$&v(xbias.tail)
alterparam start_xbias_replica_gate=$&v(xbias.replica_gate)
alterparam start_xiv_pbias=$&v(xiv.pbias)
alterparam start_xiv_pcascode=$&v(xiv.pcascode)
alterparam start_xiv_ncascode=$&v(xiv.ncascode)
alterparam start_xiv_abn=$&v(xiv.abn)
alterparam start_xiv_abp=$&v(xiv.abp)
alterparam start_xiv_replica_n=$&v(xiv.replica_n)
alterparam start_xiv_replica_p=$&v(xiv.replica_p)
alterparam start_xiv_source_a=$&v(xiv.source_a)
alterparam start_xiv_source_b=$&v(xiv.source_b)
alterparam start_xiv_fold_a=$&v(xiv.fold_a)
alterparam start_xiv_mirror=$&v(xiv.mirror)
alterparam start_xiv_cascode_a=$&v(xiv.cascode_a)
alterparam start_xiv_cascode_b=$&v(xiv.cascode_b)
alterparam start_sum=$&v(sum)
alterparam start_xp_xsource0_node=$&v(xp.xsource0.node)
alterparam start_xp_xsource1_node=$&v(xp.xsource1.node)
alterparam start_xp_xsource2_node=$&v(xp.xsource2.node)
alterparam start_xp_xsource3_node=$&v(xp.xsource3.node)
alterparam start_xp_xsource4_node=$&v(xp.xsource4.node)
alterparam start_xp_xsource5_node=$&v(xp.xsource5.node)
alterparam start_xp_xsource6_node=$&v(xp.xsource6.node)
alterparam start_xp_xsource7_node=$&v(xp.xsource7.node)
alterparam start_xp_segment=$&v(xp.segment)
alterparam start_xp_half_node=$&v(xp.half_node)
alterparam start_xn_xsource0_node=$&v(xn.xsource0.node)
alterparam start_xn_xsource1_node=$&v(xn.xsource1.node)
alterparam start_xn_xsource2_node=$&v(xn.xsource2.node)
alterparam start_xn_xsource3_node=$&v(xn.xsource3.node)
alterparam start_xn_xsource4_node=$&v(xn.xsource4.node)
alterparam start_xn_xsource5_node=$&v(xn.xsource5.node)
alterparam start_xn_xsource6_node=$&v(xn.xsource6.node)
alterparam start_xn_xsource7_node=$&v(xn.xsource7.node)
alterparam start_xn_segment=$&v(xn.segment)
alterparam start_xn_half_node=$&v(xn.half_node)
alterparam start_xp_dump_low=$&v(xp.dump_low)
reset

* Most points converge directly from the last one. Where a fine select flips
* with the I-V loop closed, Newton can lose the loop (at fast_cold and in some
* mismatch samples), so gmin and source stepping stay on as the fallback; the
* transient fallback stays off.
optran 1 1 1 0 10u 0
save v(out) v(vdd) v(xn.half_node) v(xn.half_tap) v(xn.leg1) v(xn.leg2)
save v(xn.leg4) v(xn.leg8) v(xn.segment) v(xn.spare) v(xn.xsource0.node) v(xn.xsource0.tap)
save v(xn.xsource1.node) v(xn.xsource1.tap) v(xn.xsource2.node) v(xn.xsource2.tap) v(xn.xsource3.node) v(xn.xsource3.tap)
save v(xn.xsource4.node) v(xn.xsource4.tap) v(xn.xsource5.node) v(xn.xsource5.tap) v(xn.xsource6.node) v(xn.xsource6.tap)
save v(xn.xsource7.node) v(xn.xsource7.tap) v(xp.half_node) v(xp.half_tap) v(xp.leg1) v(xp.leg2)
save v(xp.leg4) v(xp.leg8) v(xp.segment) v(xp.spare) v(xp.xsource0.node) v(xp.xsource0.tap)
save v(xp.xsource1.node) v(xp.xsource1.tap) v(xp.xsource2.node) v(xp.xsource2.tap) v(xp.xsource3.node) v(xp.xsource3.tap)
save v(xp.xsource4.node) v(xp.xsource4.tap) v(xp.xsource5.node) v(xp.xsource5.tap) v(xp.xsource6.node) v(xp.xsource6.tap)
save v(xp.xsource7.node) v(xp.xsource7.tap) @m.xprobe_p_source0.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_source1.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xprobe_p_source2.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_source3.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_source4.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xprobe_p_source5.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode5.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_source6.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_source7.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_p_cascode7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xprobe_p_divider_leg8.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_divider_leg4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_divider_leg2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_divider_leg1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_divider_spare.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_p_half_source.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xprobe_p_half_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_n_source0.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode0.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source1.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode1.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_n_cascode2.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source3.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode3.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source4.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode4.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_n_cascode5.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source6.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode6.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_source7.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_cascode7.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_divider_leg8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xprobe_n_divider_leg4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xprobe_n_divider_leg2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xprobe_n_divider_leg1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xprobe_n_divider_spare.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xprobe_n_half_source.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_n_half_cascode.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set sat_margin_p_source_mv = 1e6
set sat_margin_p_cascode_mv = 1e6
set sat_margin_p_divider_mv = 1e6
set sat_margin_p_half_source_mv = 1e6
set sat_margin_p_half_cascode_mv = 1e6
set sat_margin_n_source_mv = 1e6
set sat_margin_n_cascode_mv = 1e6
set sat_margin_n_divider_mv = 1e6
set sat_margin_n_half_source_mv = 1e6
set sat_margin_n_half_cascode_mv = 1e6

* each half in a sweep of its own, from the nodesets at word 127
* A sweep continues from its last word. Where a fine select flips with the
* I-V loop closed and Newton loses the loop, the gmin and source stepping
* turned on above solves the word; a sweep that still stops voids the run.
foreach first 0 128
  let last = $first + 127
  dc vcode $first $&last 1
  if length(v(out)) = 128
    wrdata dac_levels.txt v(out)
    set appendwrite
    let margin = vecmin(v(vdd) - v(xp.xsource0.node) - abs(@m.xprobe_p_source0.msky130_fd_pr__pfet_01v8[vdsat]))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource1.node) - abs(@m.xprobe_p_source1.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource2.node) - abs(@m.xprobe_p_source2.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource3.node) - abs(@m.xprobe_p_source3.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource4.node) - abs(@m.xprobe_p_source4.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource5.node) - abs(@m.xprobe_p_source5.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource6.node) - abs(@m.xprobe_p_source6.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(vdd) - v(xp.xsource7.node) - abs(@m.xprobe_p_source7.msky130_fd_pr__pfet_01v8[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_p_source_mv
      set sat_margin_p_source_mv = "$&margin"
    end
    let margin = vecmin(v(xp.xsource0.node) - v(xp.xsource0.tap) - abs(@m.xprobe_p_cascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let margin = min(margin, vecmin(v(xp.xsource1.node) - v(xp.xsource1.tap) - abs(@m.xprobe_p_cascode1.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource2.node) - v(xp.xsource2.tap) - abs(@m.xprobe_p_cascode2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource3.node) - v(xp.xsource3.tap) - abs(@m.xprobe_p_cascode3.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource4.node) - v(xp.xsource4.tap) - abs(@m.xprobe_p_cascode4.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource5.node) - v(xp.xsource5.tap) - abs(@m.xprobe_p_cascode5.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource6.node) - v(xp.xsource6.tap) - abs(@m.xprobe_p_cascode6.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.xsource7.node) - v(xp.xsource7.tap) - abs(@m.xprobe_p_cascode7.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_p_cascode_mv
      set sat_margin_p_cascode_mv = "$&margin"
    end
    let margin = vecmin(v(xp.segment) - v(xp.leg8) - abs(@m.xprobe_p_divider_leg8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let margin = min(margin, vecmin(v(xp.segment) - v(xp.leg4) - abs(@m.xprobe_p_divider_leg4.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.segment) - v(xp.leg2) - abs(@m.xprobe_p_divider_leg2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.segment) - v(xp.leg1) - abs(@m.xprobe_p_divider_leg1.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xp.segment) - v(xp.spare) - abs(@m.xprobe_p_divider_spare.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_p_divider_mv
      set sat_margin_p_divider_mv = "$&margin"
    end
    let margin = vecmin(v(vdd) - v(xp.half_node) - abs(@m.xprobe_p_half_source.msky130_fd_pr__pfet_01v8[vdsat]))
    let margin = 1000 * margin
    if margin < $sat_margin_p_half_source_mv
      set sat_margin_p_half_source_mv = "$&margin"
    end
    let margin = vecmin(v(xp.half_node) - v(xp.half_tap) - abs(@m.xprobe_p_half_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let margin = 1000 * margin
    if margin < $sat_margin_p_half_cascode_mv
      set sat_margin_p_half_cascode_mv = "$&margin"
    end
    let margin = vecmin(v(xn.xsource0.node) - 0 - abs(@m.xprobe_n_source0.msky130_fd_pr__nfet_01v8[vdsat]))
    let margin = min(margin, vecmin(v(xn.xsource1.node) - 0 - abs(@m.xprobe_n_source1.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource2.node) - 0 - abs(@m.xprobe_n_source2.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource3.node) - 0 - abs(@m.xprobe_n_source3.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource4.node) - 0 - abs(@m.xprobe_n_source4.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource5.node) - 0 - abs(@m.xprobe_n_source5.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource6.node) - 0 - abs(@m.xprobe_n_source6.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource7.node) - 0 - abs(@m.xprobe_n_source7.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_n_source_mv
      set sat_margin_n_source_mv = "$&margin"
    end
    let margin = vecmin(v(xn.xsource0.tap) - v(xn.xsource0.node) - abs(@m.xprobe_n_cascode0.msky130_fd_pr__nfet_01v8[vdsat]))
    let margin = min(margin, vecmin(v(xn.xsource1.tap) - v(xn.xsource1.node) - abs(@m.xprobe_n_cascode1.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource2.tap) - v(xn.xsource2.node) - abs(@m.xprobe_n_cascode2.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource3.tap) - v(xn.xsource3.node) - abs(@m.xprobe_n_cascode3.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource4.tap) - v(xn.xsource4.node) - abs(@m.xprobe_n_cascode4.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource5.tap) - v(xn.xsource5.node) - abs(@m.xprobe_n_cascode5.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource6.tap) - v(xn.xsource6.node) - abs(@m.xprobe_n_cascode6.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = min(margin, vecmin(v(xn.xsource7.tap) - v(xn.xsource7.node) - abs(@m.xprobe_n_cascode7.msky130_fd_pr__nfet_01v8[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_n_cascode_mv
      set sat_margin_n_cascode_mv = "$&margin"
    end
    let margin = vecmin(v(xn.leg8) - v(xn.segment) - abs(@m.xprobe_n_divider_leg8.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    let margin = min(margin, vecmin(v(xn.leg4) - v(xn.segment) - abs(@m.xprobe_n_divider_leg4.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xn.leg2) - v(xn.segment) - abs(@m.xprobe_n_divider_leg2.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xn.leg1) - v(xn.segment) - abs(@m.xprobe_n_divider_leg1.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
    let margin = min(margin, vecmin(v(xn.spare) - v(xn.segment) - abs(@m.xprobe_n_divider_spare.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
    let margin = 1000 * margin
    if margin < $sat_margin_n_divider_mv
      set sat_margin_n_divider_mv = "$&margin"
    end
    let margin = vecmin(v(xn.half_node) - 0 - abs(@m.xprobe_n_half_source.msky130_fd_pr__nfet_01v8[vdsat]))
    let margin = 1000 * margin
    if margin < $sat_margin_n_half_source_mv
      set sat_margin_n_half_source_mv = "$&margin"
    end
    let margin = vecmin(v(xn.half_tap) - v(xn.half_node) - abs(@m.xprobe_n_half_cascode.msky130_fd_pr__nfet_01v8[vdsat]))
    let margin = 1000 * margin
    if margin < $sat_margin_n_half_cascode_mv
      set sat_margin_n_half_cascode_mv = "$&margin"
    end
  end
  destroy
end

* least vds - vdsat over every word, in mV
set sat_margin_min_mv = 1e6
echo "sat_margin_p_source_mv = $sat_margin_p_source_mv"
let margin = $sat_margin_p_source_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_p_cascode_mv = $sat_margin_p_cascode_mv"
let margin = $sat_margin_p_cascode_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_p_divider_mv = $sat_margin_p_divider_mv"
let margin = $sat_margin_p_divider_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_p_half_source_mv = $sat_margin_p_half_source_mv"
let margin = $sat_margin_p_half_source_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_p_half_cascode_mv = $sat_margin_p_half_cascode_mv"
let margin = $sat_margin_p_half_cascode_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_n_source_mv = $sat_margin_n_source_mv"
let margin = $sat_margin_n_source_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_n_cascode_mv = $sat_margin_n_cascode_mv"
let margin = $sat_margin_n_cascode_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_n_divider_mv = $sat_margin_n_divider_mv"
let margin = $sat_margin_n_divider_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_n_half_source_mv = $sat_margin_n_half_source_mv"
let margin = $sat_margin_n_half_source_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_n_half_cascode_mv = $sat_margin_n_half_cascode_mv"
let margin = $sat_margin_n_half_cascode_mv
if margin < $sat_margin_min_mv
  set sat_margin_min_mv = "$&margin"
end
echo "sat_margin_min_mv = $sat_margin_min_mv"
.endc
.end
