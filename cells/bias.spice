.subckt bias vdd vss vref ibias vbp vbpc vbn vbnc vnamp

* amplifier bias
* the vnamp unit device, 10 uA
xamp_diode ibias vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_tie ibias vnamp vss sky130_fd_pr__res_high_po_2p85 l=5.6

* reference amplifier
* The output branch runs at a fifth of the input pair's current, so the
* loop crosses over well below the pole of the 56 kOhm feedback node.
* one vnamp unit, 10 uA
xtail tail vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 500 um2 a side for 0.3 mV offset
xinput_feedback load_a feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xinput_reference load_b vref tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
* lvt loads hold the input drains near 1 V
xload_a load_a load_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_b load_b load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long output sources for loop gain
xcopy_a vbp load_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_b mirror load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_copy vbp mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The amplifier's 2 uA output would take 10 us to pull the 30 pF vbp line
* from vdd. Until the reference current lifts the feedback node past an lvt
* threshold, the kick device pulls vbp down with about 10 uA. It is off in
* normal operation, where the sense device holds its gate at vss.
xstart_load kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense kick feedback vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_kick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p mirror reference
* A copy of one coarse source and its cascode. A larger composite of the same
* W/L was tried and carried 4 % less current than a coarse source, a
* systematic gain error far above the budget.
xreference_source reference_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xreference_cascode feedback vbpc reference_top vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 56.25 kOhm, 72 units of the feedback resistor strip
xresistor1 feedback resistor1 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor2 resistor1 resistor2 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor3 resistor2 resistor3 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor4 resistor3 resistor4 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor5 resistor4 resistor5 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor6 resistor5 resistor6 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor7 resistor6 resistor7 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor8 resistor7 resistor8 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor9 resistor8 resistor9 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor10 resistor9 resistor10 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor11 resistor10 resistor11 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor12 resistor11 resistor12 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor13 resistor12 resistor13 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor14 resistor13 resistor14 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor15 resistor14 resistor15 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor16 resistor15 resistor16 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor17 resistor16 resistor17 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor18 resistor17 resistor18 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor19 resistor18 resistor19 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor20 resistor19 resistor20 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor21 resistor20 resistor21 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor22 resistor21 resistor22 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor23 resistor22 resistor23 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor24 resistor23 resistor24 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor25 resistor24 resistor25 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor26 resistor25 resistor26 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor27 resistor26 resistor27 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor28 resistor27 resistor28 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor29 resistor28 resistor29 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor30 resistor29 resistor30 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor31 resistor30 resistor31 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor32 resistor31 resistor32 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor33 resistor32 resistor33 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor34 resistor33 resistor34 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor35 resistor34 resistor35 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor36 resistor35 resistor36 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor37 resistor36 resistor37 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor38 resistor37 resistor38 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor39 resistor38 resistor39 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor40 resistor39 resistor40 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor41 resistor40 resistor41 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor42 resistor41 resistor42 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor43 resistor42 resistor43 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor44 resistor43 resistor44 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor45 resistor44 resistor45 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor46 resistor45 resistor46 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor47 resistor46 resistor47 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor48 resistor47 resistor48 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor49 resistor48 resistor49 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor50 resistor49 resistor50 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor51 resistor50 resistor51 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor52 resistor51 resistor52 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor53 resistor52 resistor53 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor54 resistor53 resistor54 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor55 resistor54 resistor55 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor56 resistor55 resistor56 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor57 resistor56 resistor57 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor58 resistor57 resistor58 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor59 resistor58 resistor59 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor60 resistor59 resistor60 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor61 resistor60 resistor61 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor62 resistor61 resistor62 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor63 resistor62 resistor63 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor64 resistor63 resistor64 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor65 resistor64 resistor65 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor66 resistor65 resistor66 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor67 resistor66 resistor67 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor68 resistor67 resistor68 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor69 resistor68 resistor69 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor70 resistor69 resistor70 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor71 resistor70 resistor71 vss sky130_fd_pr__res_high_po_2p85 l=5.6
xresistor72 resistor71 vss vss sky130_fd_pr__res_high_po_2p85 l=5.6

* replica p-to-n mirror
* copies of a P and of an N coarse source, each with its cascode
xreplica_source replica_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xreplica_cascode vbn vbpc replica_top vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdiode_cascode vbn vbnc diode_top vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_source diode_top vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode biases
* A diode near the cascode's current density follows the cascode's vsg over
* temperature, and 35 kOhm at 10 uA adds the drop across the P source. The
* diode current is fixed while the unit current follows the resistor
* corner, so the source gets about 0.22 V at slow_cold and 0.33 V at slow_hot.
* A small strong-inversion diode starved the cascode at slow_hot.
xvbpc_diode cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xvbpc_drop cascode_bias vbpc vss sky130_fd_pr__res_high_po_0p69 l=74
* one vnamp unit
xvbpc_sink vbpc vnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA at the coarse density
xvbnc_source vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
* long diode leaves 0.3 V on the N source
xvbnc_diode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire_feedback feedback vss 30f
cwire_vbp vbp vss 60f
cwire_vbn vbn vss 60f
.ends bias
