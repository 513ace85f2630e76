.. written by measure/datasheet.py from the sign-off run "clean-clone CI run of 27 Dec 2026 on e5dd7ac" in /tmp/ci_clone/build/signoff

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 30 7 7 7 14 10 5 12 8

   * - Parameter
     - Min
     - Typical
     - Max
     - Over
     - Limit
     - Unit
     - From
     - Run
   * - eight code-centre DC inputs, worst code error, typical corner
     - 0
     - 0
     - 0
     - typical corner only
     - at most 1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - eight code-centre DC inputs, worst code error
     - 0
     - 0
     - 1
     - five corners
     - at most 1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - code move of four inputs under a 30 mVpp 1 MHz square wave on VDD
     - 0
     - 0
     - 1
     - five corners
     - at most 1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - supply power of the transistor converter at 1 MS/s
     - 1.776
     - 1.776
     - 1.776
     - typical corner only
     - at most 2.4
     - mW
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - self-checking bench around the model, failed checks
     - 0
     - 0
     - 0
     - one run, no process corner
     - at most 0
     - count
     - logic simulation
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - outputs unknown after reset, in Icarus
     - 0
     - 0
     - 0
     - one run, no process corner
     - at most 0
     - count
     - logic simulation
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - the self-checking bench in Icarus, failed checks
     - 0
     - 0
     - 0
     - one run, no process corner
     - at most 0 (stretch)
     - count
     - logic simulation
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - routed logic, router and DRC violations
     - 0
     - 0
     - 0
     - one run, no process corner
     - at most 0
     - count
     - logic flow, routed sky130_fd_sc_hd
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - worst setup or hold slack, slow Liberty corner, 5% derate
     - 0.1791
     - 0.1791
     - 0.1791
     - one run, no process corner
     - at least 0
     - ns
     - logic flow, routed sky130_fd_sc_hd
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - worst setup or hold slack, fast Liberty corner, 5% derate
     - 0.1817
     - 0.1817
     - 0.1817
     - one run, no process corner
     - at least 0
     - ns
     - logic flow, routed sky130_fd_sc_hd
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - model SNDR, 1024-point FFT of a -0.5 dBFS 31-cycle sine
     - 48.86
     - 49.13
     - 49.26
     - five corners
     - at least 39
     - dB
     - real-number model
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - model SNDR, stretch
     - 48.86
     - 49.13
     - 49.26
     - five corners
     - at least 44 (stretch)
     - dB
     - real-number model
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - model DAC levels against the extracted transistor DAC, worst code
     - 0.02743
     - 0.02776
     - 0.03235
     - five corners
     - at most 0.25
     - LSB
     - real-number model against a transistor sweep, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - DAC \|DNL\| over 256 codes, monotonic, 20 mismatch samples
     - 0.06763
     - 0.1537
     - 0.2816
     - 20 mismatch samples at typical, their mean as typical
     - at most 0.6 in each of 20 samples
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - DAC best-fit \|INL\| over 256 codes
     - 0.09916
     - 0.1795
     - 0.358
     - five corners
     - at most 1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - DAC best-fit \|INL\|, stretch
     - 0.09916
     - 0.1795
     - 0.358
     - five corners
     - at most 0.5 (stretch)
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - full-scale DAC step to 0.5 LSB, loaded by the DAC and sampling capacitor
     - 23.22
     - 35.33
     - 41.1
     - five corners
     - at most 45
     - ns
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - I-V converter loop phase margin
     - 56.99
     - 70.05
     - 71.55
     - five corners
     - at least 55
     - deg
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - bias op-amp loop phase margin
     - 69.02
     - 69.77
     - 75.08
     - five corners
     - at least 55
     - deg
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - preamplifier phase margin in its auto-zero loop
     - 78.11
     - 81.42
     - 81.42
     - five corners
     - at least 55
     - deg
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - bias within 1% of its final current after a 1 us supply ramp
     - 5.246
     - 5.801
     - 6.51
     - five corners
     - at most 10
     - us
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - VDD rejection at the DAC output at 1 MHz, worst code
     - 32.31
     - 37.92
     - 39.27
     - five corners
     - at least 30
     - dB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - comparator input-referred noise, an estimate from .noise
     - 94.73
     - 105
     - 130.8
     - five corners
     - no limit (stretch)
     - uV
     - schematic, DAC halves extracted, estimate from .noise
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - least vds over vdsat of the DAC's current sources over 256 words
     - 58.61
     - 69.15
     - 83.54
     - five corners
     - at least 15
     - mV
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - systematic full-scale gain error of the worse half against VREF/288 a unit
     - 0.02132
     - 0.05962
     - 0.1267
     - five corners
     - at most 0.127
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - PMOS half's full-scale gain error, standard deviation over 20 mismatch samples
     - 0.2451
     - 0.2451
     - 0.2451
     - sigma of 20 mismatch samples at typical
     - at most 0.253 for the sigma of 20 samples
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - NMOS half's full-scale gain error, standard deviation over 20 mismatch samples
     - 0.2476
     - 0.2476
     - 0.2476
     - sigma of 20 mismatch samples at typical
     - at most 0.253 for the sigma of 20 samples
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - lone full-scale step, worse direction, distance from the DC level 93.75 ns after the step
     - 0.01281
     - 0.02953
     - 0.07612
     - five corners
     - at most 0.1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - full-scale step to 0.5 LSB of the final word's DC level, ss, 1.98 V, 85 C, high resistors and capacitors
     - 45.33
     - 45.33
     - 45.33
     - slow_hot with vdd=1.98
     - at most 45
     - ns
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - DAC level change with 1 Ohm in every supply strap, worst of words 0, 127, 128 and 255
     - 0.0526
     - 0.06091
     - 0.07252
     - five corners
     - at most 0.25
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - I-V converter loop gain margin, worst -180 degree crossing, top plate held and floating
     - 5.325
     - 6.193
     - 7.491
     - five corners
     - at least 10
     - dB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - wrong decisions at 1 LSB around levels 127 and 129 and 0.5 LSB after 64 LSB steps to 63 and 191
     - 0
     - 0
     - 0
     - five corners
     - at most 0
     - count
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - strobe to dout, worst of the 1 LSB and 0.5 LSB decisions
     - 0.4828
     - 0.7072
     - 1.299
     - five corners
     - at most 12
     - ns
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - worst on-resistance of S1 and S2 over 0.5 V to 1.3 V
     - 52.27
     - 90.71
     - 131.8
     - five corners
     - at most 13000
     - Ohm
     - schematic
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - first valid code after an 80-cycle reset, code 2, from empty bootstrap capacitors
     - 0
     - 0
     - 0
     - five corners
     - at most 1
     - LSB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - valid pulses before the first whole conversion after reset, in Icarus
     - 0
     - 0
     - 0
     - one run, no process corner
     - at most 0
     - count
     - logic simulation
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
   * - VDD rejection at the output of the extracted DAC halves at 1 MHz, worst code
     - 32.31
     - 37.92
     - 39.27
     - five corners
     - at least 30
     - dB
     - schematic, DAC halves extracted
     - clean-clone CI run of 27 Dec 2026 on e5dd7ac
