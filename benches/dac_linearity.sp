dac linearity over 256 codes with the real bias and i-v converter
vsupply vdd 0 {vdd}

* reference and amplifier bias, through their source impedances
vreference reference_source 0 0.9
rreference reference_source vref 100
ibias vdd ibias 10u

xbias vdd 0 vref ibias vbp vbpc vbn vbnc vnamp bias
xp vdd 0 sum vbp vbpc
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
vcode code 0 0
.include $ROOT/build/dac/select_sweep.inc

.control
save v(out) v(vdd)
save @m.xp.xsource0.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource0.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource0.node) v(xp.xsource0.tap)
save @m.xp.xsource1.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource1.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource1.node) v(xp.xsource1.tap)
save @m.xp.xsource2.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource2.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource2.node) v(xp.xsource2.tap)
save @m.xp.xsource3.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource3.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource3.node) v(xp.xsource3.tap)
save @m.xp.xsource4.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource4.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource4.node) v(xp.xsource4.tap)
save @m.xp.xsource5.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource5.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource5.node) v(xp.xsource5.tap)
save @m.xp.xsource6.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource6.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource6.node) v(xp.xsource6.tap)
save @m.xp.xsource7.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xsource7.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat] v(xp.xsource7.node) v(xp.xsource7.tap)
save @m.xn.xsource0.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource0.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource0.node) v(xn.xsource0.tap)
save @m.xn.xsource1.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource1.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource1.node) v(xn.xsource1.tap)
save @m.xn.xsource2.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource2.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource2.node) v(xn.xsource2.tap)
save @m.xn.xsource3.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource3.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource3.node) v(xn.xsource3.tap)
save @m.xn.xsource4.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource4.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource4.node) v(xn.xsource4.tap)
save @m.xn.xsource5.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource5.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource5.node) v(xn.xsource5.tap)
save @m.xn.xsource6.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource6.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource6.node) v(xn.xsource6.tap)
save @m.xn.xsource7.xsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.xsource7.xcascode.msky130_fd_pr__nfet_01v8[vdsat] v(xn.xsource7.node) v(xn.xsource7.tap)
dc vcode 0 255 1
wrdata dac_levels.txt v(out)

* least vds - vdsat of source and cascode over every code
let worst = 1e6
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource0.node) - abs(@m.xp.xsource0.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource0.node) - v(xp.xsource0.tap) - abs(@m.xp.xsource0.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p0_mv = min(source_margin, cascode_margin)
echo "sat_margin_p0_mv = $&p0_mv"
if p0_mv < worst
  let worst = p0_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource1.node) - abs(@m.xp.xsource1.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource1.node) - v(xp.xsource1.tap) - abs(@m.xp.xsource1.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p1_mv = min(source_margin, cascode_margin)
echo "sat_margin_p1_mv = $&p1_mv"
if p1_mv < worst
  let worst = p1_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource2.node) - abs(@m.xp.xsource2.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource2.node) - v(xp.xsource2.tap) - abs(@m.xp.xsource2.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p2_mv = min(source_margin, cascode_margin)
echo "sat_margin_p2_mv = $&p2_mv"
if p2_mv < worst
  let worst = p2_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource3.node) - abs(@m.xp.xsource3.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource3.node) - v(xp.xsource3.tap) - abs(@m.xp.xsource3.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p3_mv = min(source_margin, cascode_margin)
echo "sat_margin_p3_mv = $&p3_mv"
if p3_mv < worst
  let worst = p3_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource4.node) - abs(@m.xp.xsource4.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource4.node) - v(xp.xsource4.tap) - abs(@m.xp.xsource4.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p4_mv = min(source_margin, cascode_margin)
echo "sat_margin_p4_mv = $&p4_mv"
if p4_mv < worst
  let worst = p4_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource5.node) - abs(@m.xp.xsource5.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource5.node) - v(xp.xsource5.tap) - abs(@m.xp.xsource5.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p5_mv = min(source_margin, cascode_margin)
echo "sat_margin_p5_mv = $&p5_mv"
if p5_mv < worst
  let worst = p5_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource6.node) - abs(@m.xp.xsource6.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource6.node) - v(xp.xsource6.tap) - abs(@m.xp.xsource6.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p6_mv = min(source_margin, cascode_margin)
echo "sat_margin_p6_mv = $&p6_mv"
if p6_mv < worst
  let worst = p6_mv
end
let source_margin = 1000 * vecmin(v(vdd) - v(xp.xsource7.node) - abs(@m.xp.xsource7.xsource.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xp.xsource7.node) - v(xp.xsource7.tap) - abs(@m.xp.xsource7.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p7_mv = min(source_margin, cascode_margin)
echo "sat_margin_p7_mv = $&p7_mv"
if p7_mv < worst
  let worst = p7_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource0.node) - abs(@m.xn.xsource0.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource0.tap) - v(xn.xsource0.node) - abs(@m.xn.xsource0.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n0_mv = min(source_margin, cascode_margin)
echo "sat_margin_n0_mv = $&n0_mv"
if n0_mv < worst
  let worst = n0_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource1.node) - abs(@m.xn.xsource1.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource1.tap) - v(xn.xsource1.node) - abs(@m.xn.xsource1.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n1_mv = min(source_margin, cascode_margin)
echo "sat_margin_n1_mv = $&n1_mv"
if n1_mv < worst
  let worst = n1_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource2.node) - abs(@m.xn.xsource2.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource2.tap) - v(xn.xsource2.node) - abs(@m.xn.xsource2.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n2_mv = min(source_margin, cascode_margin)
echo "sat_margin_n2_mv = $&n2_mv"
if n2_mv < worst
  let worst = n2_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource3.node) - abs(@m.xn.xsource3.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource3.tap) - v(xn.xsource3.node) - abs(@m.xn.xsource3.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n3_mv = min(source_margin, cascode_margin)
echo "sat_margin_n3_mv = $&n3_mv"
if n3_mv < worst
  let worst = n3_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource4.node) - abs(@m.xn.xsource4.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource4.tap) - v(xn.xsource4.node) - abs(@m.xn.xsource4.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n4_mv = min(source_margin, cascode_margin)
echo "sat_margin_n4_mv = $&n4_mv"
if n4_mv < worst
  let worst = n4_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource5.node) - abs(@m.xn.xsource5.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource5.tap) - v(xn.xsource5.node) - abs(@m.xn.xsource5.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n5_mv = min(source_margin, cascode_margin)
echo "sat_margin_n5_mv = $&n5_mv"
if n5_mv < worst
  let worst = n5_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource6.node) - abs(@m.xn.xsource6.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource6.tap) - v(xn.xsource6.node) - abs(@m.xn.xsource6.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n6_mv = min(source_margin, cascode_margin)
echo "sat_margin_n6_mv = $&n6_mv"
if n6_mv < worst
  let worst = n6_mv
end
let source_margin = 1000 * vecmin(v(xn.xsource7.node) - abs(@m.xn.xsource7.xsource.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin = 1000 * vecmin(v(xn.xsource7.tap) - v(xn.xsource7.node) - abs(@m.xn.xsource7.xcascode.msky130_fd_pr__nfet_01v8[vdsat]))
let n7_mv = min(source_margin, cascode_margin)
echo "sat_margin_n7_mv = $&n7_mv"
if n7_mv < worst
  let worst = n7_mv
end
echo "sat_margin_min_mv = $&worst"
.endc
.end
