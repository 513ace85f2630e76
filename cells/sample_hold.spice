.subckt sample_hold vdd vss vin vdac top track

* control buffer
xbuf_track track vss vss vdd vdd track_on sky130_fd_sc_hd__buf_2
xinv_track track_on vss vss vdd vdd track_off sky130_fd_sc_hd__inv_1

* non-overlap, each phase waits for the other's delayed fall
xnor_input track_off hold_delayed vss vss vdd vdd input_phase sky130_fd_sc_hd__nor2_1
xnor_dac track_on input_delayed vss vss vdd vdd dac_phase sky130_fd_sc_hd__nor2_1

* input phase drivers and delay
xbuf_input input_phase vss vss vdd vdd input_on sky130_fd_sc_hd__buf_2
xinv_input input_on vss vss vdd vdd input_off sky130_fd_sc_hd__inv_2
xdelay_input1 input_on vss vss vdd vdd input_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_input2 input_delay1 vss vss vdd vdd input_delayed sky130_fd_sc_hd__clkdlybuf4s50_1

* dac phase drivers and delay
xbuf_dac dac_phase vss vss vdd vdd dac_on sky130_fd_sc_hd__buf_2
xinv_dac dac_on vss vss vdd vdd dac_off sky130_fd_sc_hd__inv_2
xdelay_dac1 dac_on vss vss vdd vdd dac_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_dac2 dac_delay1 vss vss vdd vdd hold_delayed sky130_fd_sc_hd__clkdlybuf4s50_1

* switch s1, vin to the bottom plate
xswitch_input vdd vss vin bottom input_on input_off bootstrapped_gate
* switch s2, vdac to the bottom plate
xswitch_dac vdd vss vdac bottom dac_on dac_off bootstrapped_gate

* sampling capacitor, 22.4 um square for 1 pF
* c1 is the metal3 plate, so it takes the driven bottom plate.
xsample top bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* bottom plate between both switches
cwire_bottom bottom vss 15f
* top plate to the preamplifier
cwire_top top vss 20f

.ends

.subckt bootstrapped_gate vdd vss source drain on off

* boost capacitor, about ten times the gate node
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* recharge while off
xcharge_bottom boost_bottom off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge_top boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge, the upper device limits vds
xdischarge_upper gate vdd discharge_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischarge_lower discharge_mid off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor onto the gate
* The gate node reaches vin + vdd, 3.1 V at fast_cold, but no device here has
* more than vdd across its oxide once the boost has settled.
xconnect_gate gate connect boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconnect_idle connect on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnect_start connect on boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnect_hold connect gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost capacitor onto the source
xlift boost_bottom gate source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch pair, 10 um keeps s1 and s2 under 135 Ohm at every corner
* The pfet is lvt, which conducts above about 0.8 V.
xpass_n source gate drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass_p source off drain vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* boosted gate
cwire_gate gate vss 3f

.ends
