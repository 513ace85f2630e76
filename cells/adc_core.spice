.subckt adc_core vdd vss vdd_mirror vss_mirror vin vref ibias track az strobe dout p_out_sel7
+ p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2 p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6
+ p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1 p_seg_sel0 p_dump_sel7 p_dump_sel6
+ p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1 p_dump_sel0 p_fine3 p_fine2 p_fine1
+ p_fine0 p_half_on n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2 n_out_sel1
+ n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1 n_seg_sel0
+ n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1 n_dump_sel0
+ n_fine3 n_fine2 n_fine1 n_fine0 n_half_on

* The bias and each half's sources meet the supply on nodes of their own, which
* no other block's current shares: 1 mV between the reference bank and the P
* sources moves the P current by 1.6 %.
xbias vdd_mirror vss_mirror vref ibias vbp vbpc vbn vbnc vnamp dump_level bias
xdac_p vdd_mirror vss sum vbp vbpc dump_level p_out_sel7 p_out_sel6 p_out_sel5 p_out_sel4 p_out_sel3 p_out_sel2
+ p_out_sel1 p_out_sel0 p_seg_sel7 p_seg_sel6 p_seg_sel5 p_seg_sel4 p_seg_sel3 p_seg_sel2 p_seg_sel1
+ p_seg_sel0 p_dump_sel7 p_dump_sel6 p_dump_sel5 p_dump_sel4 p_dump_sel3 p_dump_sel2 p_dump_sel1
+ p_dump_sel0 p_fine3 p_fine2 p_fine1 p_fine0 p_half_on dac_p_half
xdac_n vdd vss_mirror sum vbn vbnc n_out_sel7 n_out_sel6 n_out_sel5 n_out_sel4 n_out_sel3 n_out_sel2
+ n_out_sel1 n_out_sel0 n_seg_sel7 n_seg_sel6 n_seg_sel5 n_seg_sel4 n_seg_sel3 n_seg_sel2 n_seg_sel1
+ n_seg_sel0 n_dump_sel7 n_dump_sel6 n_dump_sel5 n_dump_sel4 n_dump_sel3 n_dump_sel2 n_dump_sel1
+ n_dump_sel0 n_fine3 n_fine2 n_fine1 n_fine0 n_half_on dac_n_half
xiv vdd vss sum vref vdac vnamp iv_converter
xsample vdd vss vin vdac top track sample_hold
xcompare vdd vss top vref sum vnamp az strobe dout comparator

* routing between the blocks
cwire_vdac vdac vss 40f
cwire_sum sum vss 30f
cwire_vref vref vss 60f
cwire_vnamp vnamp vss 60f
.ends
