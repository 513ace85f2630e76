.subckt comparator vdd vss top vref sum vnamp az strobe dout

* control buffers
xbuf_az az vss vss vdd vdd az_on sky130_fd_sc_hd__buf_2
xinv_az az_on vss vss vdd vdd az_off sky130_fd_sc_hd__inv_2
xbuf_strobe strobe vss vss vdd vdd strobe_on sky130_fd_sc_hd__buf_4

* The reference input changes two buffer delays after the auto-zero switch has
* opened, so that top freezes against vref and not against sum.
xdelay_ref1 az_on vss vss vdd vdd ref_delayed sky130_fd_sc_hd__buf_1
xdelay_ref2 ref_delayed vss vss vdd vdd ref_on sky130_fd_sc_hd__buf_2
xinv_ref ref_on vss vss vdd vdd ref_off sky130_fd_sc_hd__inv_2

* reference input switches, lvt for conduction at 0.9 V
xref_vref_n vref ref_on refin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_vref_p vref ref_off refin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_sum_n sum ref_off refin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_sum_p sum ref_on refin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switches to preamplifier input
cwire_refin refin vss 5f

* preamplifier tail, one vnamp unit
xtail tail vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, weak inversion keeps the tail above 0.3 V
xin_top out top tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_ref mirror refin tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, lvt so the diode sits near the output's 0.9 V
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror gate and output wiring
cwire_mirror mirror vss 3f
cwire_out out vss 5f

* second stage tail, one vnamp unit
xtail_second tail_second vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, lvt for gates near 0.9 V, 8 um2 for a residual offset under 0.1 mV
* The latch's kickback lands on the second stage's low, matched diode loads and
* stays common-mode. Driven from out directly, it moved out by 80 mV against a
* still vref, a 1.5 mV input offset.
xsecond_out second_a out tail_second vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsecond_ref second_b vref tail_second vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsecond_load_a second_a second_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_load_b second_b second_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* auto-zero switch, lvt for conduction at 0.9 V
* It is split in two, and the middle is held at refin while az is low. A single
* gate left its pfet at zero gate drive with out near vdd, and 2.4 nA moved the
* top plate by 1.7 mV over a conversion.
xaz_out_n out az_on az_middle vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz_out_p out az_off az_middle vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz_top_n az_middle az_on top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz_top_p az_middle az_off top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* middle clamp, on after the top switch has opened
xclamp_n az_middle ref_off refin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_p az_middle ref_on refin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm latch
xlatch_tail ltail strobe_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch inputs and nfet pair, 2 um2 and 1 um2, their offset divided by both stages' gain
xlatch_in_a da second_b ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_in_b db second_a ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_na xa xb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nb xb xa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pa xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch reset
xreset_xa xa strobe_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_xb xb strobe_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_da da strobe_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_db db strobe_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The reset's edge on da and db kicks the second stage's starved side up to
* 2.6 V after a 64 LSB trial, and through the input pair the tail then kept
* up to 1.7 V into the next decision. Reset to vdd, it starts every one alike.
xreset_tail ltail strobe_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch output buffers and wiring
* A nand3 input loads its node by what the gate's other inputs hold, so the SR
* latch on xa and xb gave the side of the previous decision the lighter load
* and a 64 LSB step followed by 0.5 LSB decided as before. Equal buffers give
* both sides one load whatever the state.
xbuf_xa xa vss vss vdd vdd xa_buffered sky130_fd_sc_hd__buf_1
xbuf_xb xb vss vss vdd vdd xb_buffered sky130_fd_sc_hd__buf_1
cwire_xa xa vss 1f
cwire_xb xb vss 1f

* sr latch, cleared while az is high
xset xa_buffered hold_b vdd vss vss vdd vdd hold sky130_fd_sc_hd__nand3_1
xclear xb_buffered hold az_off vss vss vdd vdd hold_b sky130_fd_sc_hd__nand3_1

* output buffer
xbuf_dout hold vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

.ends
