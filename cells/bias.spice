.subckt bias vdd vss vref ibias vbp vbpc vbn vbnc vnamp dump_level

* amplifier bias
* the vnamp unit device, 10 uA
xamp_diode ibias vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_tie ibias vnamp vss sky130_fd_pr__res_high_po_2p85 l=5.6

* reference amplifier
* The loads are copies of a P coarse source at its current density, so the
* diode node sits at vbp's voltage and both input drains meet the same
* voltage at every corner. The loop crosses over near 1.8 MHz and so partly
* holds the reference current against the supply ripple's 1 MHz, where vbp
* follows vdd only through its gates.
* two vnamp units, 20 uA, slew enough for vbp's 300 pF at start-up
xtail1 tail vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 250 um2 a side for 0.35 mV offset
xinput_feedback load feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinput_reference vbp vref tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 5 uA each, at the coarse source's current density
xload_diode_1 load load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_diode_2 load load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_diode_3 load load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_diode_4 load load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_copy_1 vbp load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_copy_2 vbp load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_copy_3 vbp load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xload_copy_4 vbp load vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* start-up
* Until the reference current lifts the feedback node past an lvt threshold,
* the kick node pulls vbp down with about 10 uA, ties vbpc to vbp and ties
* vbnc to vbpc. vbpc needs its own path, because its sink follows vbn, which
* the P replica sets only once its cascodes conduct. It is tied to vbp rather
* than pulled to vss, because its replica recharges the P cascode gates with
* only the 2 uA that its source has over its sink. vbnc, whose feed turns on
* only with vbp, then starts near vbpc, 16 mV from its own level at typical.
* All three are off in normal operation, where the sense device holds their
* gates at vss.
xstart_load kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense kick feedback vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_kick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_kick_cascode vbpc_inner kick vbp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_share vbnc_inner kick vbpc_inner vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p mirror reference
* Eight copies of a coarse source, each eight fingers of the drawn width at the
* source's own drain voltage through a cascode of its own (four fingers, as
* drawn), carry the 128 uA of the bias resistor. Both halves' gains share
* this bank's mismatch: four copies left a common 0.2 % rms.
xreference_source1_1 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_2 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_3 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_4 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_5 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_6 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_7 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source1_8 reference_top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode1_1 feedback vbpc_inner reference_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode1_2 feedback vbpc_inner reference_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode1_3 feedback vbpc_inner reference_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode1_4 feedback vbpc_inner reference_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source2_1 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_2 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_3 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_4 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_5 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_6 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_7 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source2_8 reference_top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode2_1 feedback vbpc_inner reference_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode2_2 feedback vbpc_inner reference_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode2_3 feedback vbpc_inner reference_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode2_4 feedback vbpc_inner reference_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source3_1 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_2 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_3 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_4 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_5 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_6 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_7 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source3_8 reference_top3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode3_1 feedback vbpc_inner reference_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode3_2 feedback vbpc_inner reference_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode3_3 feedback vbpc_inner reference_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode3_4 feedback vbpc_inner reference_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source4_1 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_2 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_3 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_4 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_5 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_6 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_7 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source4_8 reference_top4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode4_1 feedback vbpc_inner reference_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode4_2 feedback vbpc_inner reference_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode4_3 feedback vbpc_inner reference_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode4_4 feedback vbpc_inner reference_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source5_1 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_2 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_3 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_4 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_5 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_6 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_7 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source5_8 reference_top5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode5_1 feedback vbpc_inner reference_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode5_2 feedback vbpc_inner reference_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode5_3 feedback vbpc_inner reference_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode5_4 feedback vbpc_inner reference_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source6_1 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_2 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_3 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_4 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_5 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_6 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_7 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source6_8 reference_top6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode6_1 feedback vbpc_inner reference_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode6_2 feedback vbpc_inner reference_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode6_3 feedback vbpc_inner reference_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode6_4 feedback vbpc_inner reference_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source7_1 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_2 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_3 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_4 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_5 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_6 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_7 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source7_8 reference_top7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode7_1 feedback vbpc_inner reference_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode7_2 feedback vbpc_inner reference_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode7_3 feedback vbpc_inner reference_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode7_4 feedback vbpc_inner reference_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_source8_1 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_2 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_3 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_4 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_5 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_6 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_7 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_source8_8 reference_top8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference_cascode8_1 feedback vbpc_inner reference_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode8_2 feedback vbpc_inner reference_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode8_3 feedback vbpc_inner reference_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreference_cascode8_4 feedback vbpc_inner reference_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58

* bias resistor, 7.03 kOhm: two strings of 18 res_high_po units of 5.73 um
* by 12.5 um, 2.25 times the feedback resistor's two strings of eight
xresistor_a1 feedback resistor_a1 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a2 resistor_a1 resistor_a2 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a3 resistor_a2 resistor_a3 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a4 resistor_a3 resistor_a4 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a5 resistor_a4 resistor_a5 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a6 resistor_a5 resistor_a6 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a7 resistor_a6 resistor_a7 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a8 resistor_a7 resistor_a8 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a9 resistor_a8 resistor_a9 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a10 resistor_a9 resistor_a10 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a11 resistor_a10 resistor_a11 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a12 resistor_a11 resistor_a12 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a13 resistor_a12 resistor_a13 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a14 resistor_a13 resistor_a14 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a15 resistor_a14 resistor_a15 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a16 resistor_a15 resistor_a16 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a17 resistor_a16 resistor_a17 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_a18 resistor_a17 vss vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b1 feedback resistor_b1 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b2 resistor_b1 resistor_b2 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b3 resistor_b2 resistor_b3 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b4 resistor_b3 resistor_b4 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b5 resistor_b4 resistor_b5 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b6 resistor_b5 resistor_b6 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b7 resistor_b6 resistor_b7 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b8 resistor_b7 resistor_b8 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b9 resistor_b8 resistor_b9 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b10 resistor_b9 resistor_b10 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b11 resistor_b10 resistor_b11 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b12 resistor_b11 resistor_b12 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b13 resistor_b12 resistor_b13 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b14 resistor_b13 resistor_b14 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b15 resistor_b14 resistor_b15 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b16 resistor_b15 resistor_b16 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b17 resistor_b16 resistor_b17 vss sky130_fd_pr__res_high_po_5p73 l=12.5
xresistor_b18 resistor_b17 vss vss sky130_fd_pr__res_high_po_5p73 l=12.5

* replica p-to-n mirror
* eight copies of a P coarse source into eight copies of an N coarse source,
* diode-connected through their cascodes, every source and cascode in fingers
* of the drawn width
* Four N copies left the N half's gain spread at 0.23 % rms; eight halve
* the diode bank's share of it.
* The replica's gates see vbp through about 10 kOhm, against their own
* 90 pF and 4 pF to vdd. This filters the kicks that the P half's divider
* gates put on vbp at a full-scale step, which the N half would otherwise
* take up through vbn; a longer filter holds bias_startup past 10 us.
xreplica_filter vbp replica_gate vss sky130_fd_pr__res_high_po_0p35 l=10
xdecap_replica vdd replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xreplica_source1_1 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_2 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_3 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_4 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_5 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_6 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_7 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source1_8 replica_top1 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode1_1 vbn vbpc_inner replica_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode1_2 vbn vbpc_inner replica_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode1_3 vbn vbpc_inner replica_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode1_4 vbn vbpc_inner replica_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source2_1 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_2 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_3 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_4 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_5 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_6 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_7 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source2_8 replica_top2 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode2_1 vbn vbpc_inner replica_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode2_2 vbn vbpc_inner replica_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode2_3 vbn vbpc_inner replica_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode2_4 vbn vbpc_inner replica_top2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source3_1 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_2 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_3 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_4 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_5 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_6 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_7 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source3_8 replica_top3 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode3_1 vbn vbpc_inner replica_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode3_2 vbn vbpc_inner replica_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode3_3 vbn vbpc_inner replica_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode3_4 vbn vbpc_inner replica_top3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source4_1 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_2 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_3 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_4 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_5 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_6 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_7 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source4_8 replica_top4 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode4_1 vbn vbpc_inner replica_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode4_2 vbn vbpc_inner replica_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode4_3 vbn vbpc_inner replica_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode4_4 vbn vbpc_inner replica_top4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source5_1 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_2 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_3 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_4 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_5 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_6 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_7 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source5_8 replica_top5 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode5_1 vbn vbpc_inner replica_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode5_2 vbn vbpc_inner replica_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode5_3 vbn vbpc_inner replica_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode5_4 vbn vbpc_inner replica_top5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source6_1 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_2 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_3 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_4 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_5 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_6 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_7 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source6_8 replica_top6 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode6_1 vbn vbpc_inner replica_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode6_2 vbn vbpc_inner replica_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode6_3 vbn vbpc_inner replica_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode6_4 vbn vbpc_inner replica_top6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source7_1 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_2 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_3 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_4 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_5 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_6 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_7 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source7_8 replica_top7 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode7_1 vbn vbpc_inner replica_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode7_2 vbn vbpc_inner replica_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode7_3 vbn vbpc_inner replica_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode7_4 vbn vbpc_inner replica_top7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_source8_1 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_2 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_3 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_4 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_5 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_6 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_7 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_source8_8 replica_top8 replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_cascode8_1 vbn vbpc_inner replica_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode8_2 vbn vbpc_inner replica_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode8_3 vbn vbpc_inner replica_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xreplica_cascode8_4 vbn vbpc_inner replica_top8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
xdiode_cascode1_1 vbn vbnc_inner diode_bottom1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode1_2 vbn vbnc_inner diode_bottom1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode1_3 vbn vbnc_inner diode_bottom1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode1_4 vbn vbnc_inner diode_bottom1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source1_1 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_2 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_3 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_4 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_5 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_6 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_7 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source1_8 diode_bottom1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode2_1 vbn vbnc_inner diode_bottom2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode2_2 vbn vbnc_inner diode_bottom2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode2_3 vbn vbnc_inner diode_bottom2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode2_4 vbn vbnc_inner diode_bottom2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source2_1 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_2 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_3 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_4 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_5 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_6 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_7 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source2_8 diode_bottom2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode3_1 vbn vbnc_inner diode_bottom3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode3_2 vbn vbnc_inner diode_bottom3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode3_3 vbn vbnc_inner diode_bottom3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode3_4 vbn vbnc_inner diode_bottom3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source3_1 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_2 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_3 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_4 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_5 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_6 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_7 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source3_8 diode_bottom3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode4_1 vbn vbnc_inner diode_bottom4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode4_2 vbn vbnc_inner diode_bottom4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode4_3 vbn vbnc_inner diode_bottom4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode4_4 vbn vbnc_inner diode_bottom4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source4_1 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_2 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_3 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_4 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_5 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_6 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_7 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source4_8 diode_bottom4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode5_1 vbn vbnc_inner diode_bottom5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode5_2 vbn vbnc_inner diode_bottom5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode5_3 vbn vbnc_inner diode_bottom5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode5_4 vbn vbnc_inner diode_bottom5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source5_1 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_2 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_3 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_4 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_5 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_6 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_7 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source5_8 diode_bottom5 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode6_1 vbn vbnc_inner diode_bottom6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode6_2 vbn vbnc_inner diode_bottom6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode6_3 vbn vbnc_inner diode_bottom6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode6_4 vbn vbnc_inner diode_bottom6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source6_1 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_2 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_3 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_4 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_5 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_6 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_7 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source6_8 diode_bottom6 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode7_1 vbn vbnc_inner diode_bottom7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode7_2 vbn vbnc_inner diode_bottom7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode7_3 vbn vbnc_inner diode_bottom7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode7_4 vbn vbnc_inner diode_bottom7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source7_1 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_2 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_3 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_4 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_5 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_6 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_7 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source7_8 diode_bottom7 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_cascode8_1 vbn vbnc_inner diode_bottom8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode8_2 vbn vbnc_inner diode_bottom8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode8_3 vbn vbnc_inner diode_bottom8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_cascode8_4 vbn vbnc_inner diode_bottom8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdiode_source8_1 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_2 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_3 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_4 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_5 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_6 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_7 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_source8_8 diode_bottom8 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode biases
* Each cascode gate comes from a replica of its source stack: half a coarse
* source, held just under saturation by three quarters of its current, under
* a diode copy of the cascode at several times its density. The sources'
* drains then sit 60 mV to 120 mV above their vdsat at every corner, and the
* stack follows the unit current and the thresholds.
* four fingers of a p coarse source
xvbpc_source_1 vbpc_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbpc_source_2 vbpc_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbpc_source_3 vbpc_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbpc_source_4 vbpc_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbpc_diode vbpc_inner vbpc_inner vbpc_top vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* three fingers of an n coarse source
xvbpc_sink_1 vbpc_inner vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbpc_sink_2 vbpc_inner vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbpc_sink_3 vbpc_inner vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four fingers of an n coarse source
xvbnc_source_1 vbnc_bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnc_source_2 vbnc_bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnc_source_3 vbnc_bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnc_source_4 vbnc_bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbnc_diode vbnc_inner vbnc_inner vbnc_bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three fingers of a p coarse source
xvbnc_feed_1 vbnc_inner vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbnc_feed_2 vbnc_inner vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xvbnc_feed_3 vbnc_inner vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode lines of the DAC halves
* The halves' switches kick their cascode lines at every step. On lines shared
* with the reference bank's and the replica's cascodes such a kick modulated
* both currents through their sources' output resistance for as long as the
* bias loop and the replica's filter took to restore them, about a
* microsecond. The halves' lines see the generators through about 100 kOhm,
* which carries no current, so their DC level stays that of the bank's; a
* generator of their own left its mismatch between the bank and the P half and
* raised the P half's gain spread from 0.247 to 0.311 LSB rms.
xvbpc_filter vbpc_inner vbpc vss sky130_fd_pr__res_high_po_0p35 l=100
xvbnc_filter vbnc_inner vbnc vss sky130_fd_pr__res_high_po_0p35 l=100

* dump gate level of the P half's coarse sources
* The level sits one lvt switch's vsg under vref, so a dumped source's tap
* rests near the summing node's 0.9 V at every corner. With the dump gates at
* vss the taps rested 0.33 V under sum, and each source's drain moved with its
* path and kicked vbp at every step. A follower lifts vref by one vsg and two
* diodes take two off, all three copies of the coarse dump switch, so vref
* feeds a gate alone: a copy with its source on vref drew 1 uA, which the
* reference's 100 Ohm turned into 0.015 LSB of gain.
* two fingers of a p coarse source, 4 uA
xdump_level_feed_1 dump_level_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdump_level_feed_2 dump_level_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* at twice the density, which lifts dumped taps from 60 mV to 90 mV under sum
* to within about 30 mV
xdump_level_follower vss vref dump_level_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_level_upper dump_level_middle dump_level_middle dump_level_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_level_lower dump_level dump_level dump_level_middle vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one finger of an n coarse source, 2 uA
xdump_level_sink dump_level vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 pF takes the dump drivers' charge
xdump_level_decap1 dump_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdump_level_decap2 dump_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire estimates
cwire_feedback feedback vss 30f
cwire_vbp vbp vss 60f
cwire_vbn vbn vss 60f
cwire_dump_level dump_level vss 60f
.ends bias
