# skasegadc

skasegadc is an 8-bit, 1 MS/s successive-approximation ADC for SKY130 with 1.8 V devices, built
around a bidirectional segmented current-steering DAC. It converts a single-ended input of 0.5 V
to 1.3 V (3.125 mV a code) for a wearable vital-signs hub whose microcontroller and radio share
its supply. The input is sampled on one 1 pF MIM capacitor against an auto-zeroed preamplifier.
The DAC's current is turned into a voltage around the 0.9 V reference by a transimpedance
op-amp, and the preamplifier compares against that op-amp's own summing node, so the op-amp's
offset and finite gain drop out of the conversion. A ratiometric bias ties the DAC step to the
reference, so the LSB does not move with resistor process or temperature.

```
                 track                      az  strobe
                   |                         |    |
  vin ---[S1]--+---+                     +---+----+---+
               |   bottom      top       |            |
  vdac -[S2]---+----||-------------------+ comparator +--- dout --> adc_logic (SystemVerilog)
    ^                1 pF                |  preamp,   |              |  SAR register
    |                          vref/sum -+  latch     |              |  switch decoder
    |                                    +------------+              |  58 select lines
    |   iv_converter                                                 |
    +--[ op-amp, 3.125 kOhm ]<-- sum <--+-- dac_p_half (sources) <---+
              ^ vref                    +-- dac_n_half (sinks)   <---+
                                             ^ vbp vbpc vbn vbnc
                         bias (vref across 56.25 kOhm, replica P-to-N)
```

## Results

Figures from `signoff run signoff/skasegadc.toml` on the schematic netlists
(every block as transistors, junction areas and estimated wire loads, no layout yet), with the
logic in d_cosim. The limits are the specification's; the corners are those of
signoff/skasegadc.limits.toml. The run that made each figure is named in the last column.

| Row | Limit | Figure | Worst corner | Netlist | Run |
|---|---|---|---|---|---|
| dac_dnl | at most 0.6 LSB, monotonic, 20 mismatch samples | 0.260 LSB over the samples (0.131 LSB nominal) | typical samples (fast_cold nominal) | schematic | signoff run in .ci/run, 25 Dec 2026 |
| dac_inl | at most 1.0 LSB, best fit | 0.304 LSB | fast_cold | schematic | signoff run in .ci/run, 25 Dec 2026 |
| dac_inl_stretch | at most 0.5 LSB (stretch) | 0.304 LSB | fast_cold | schematic | signoff run in .ci/run, 25 Dec 2026 |
| dac_settling | at most 45 ns | 28.7 ns | slow_hot | schematic | signoff run in .ci/run, 25 Dec 2026 |
| iv_amp_phase_margin | at least 55 deg | 61.3 deg | fast_cold | schematic | signoff run in .ci/run, 25 Dec 2026 |
| bias_amp_phase_margin | at least 55 deg | 72.5 deg | slow_hot | schematic | signoff run in .ci/run, 25 Dec 2026 |
| autozero_phase_margin | at least 55 deg | 78.0 deg | slow_cold | schematic | signoff run in .ci/run, 25 Dec 2026 |
| bias_startup | at most 10 us | 5.06 us | slow_hot | schematic | signoff run in .ci/run, 25 Dec 2026 |
| dac_psrr | at least 30 dB at 1 MHz | 31.0 dB | slow_cold | schematic | signoff run in .ci/run, 25 Dec 2026 |
| adc_dc_typical | at most 1 LSB | 1 LSB (218 read 219, 253 read 254) | typical | schematic, logic in d_cosim | signoff run in .ci/run, 25 Dec 2026 |
| adc_dc | at most 1 LSB | 1 LSB at each corner | all four | schematic, logic in d_cosim | signoff run in .ci/run, 25 Dec 2026 |
| adc_supply_ripple | at most 1 LSB of move | 1 LSB at each corner | all four | schematic, logic in d_cosim | signoff run in .ci/run, 25 Dec 2026 |
| adc_first_code (project row) | at most 1 LSB | 1 LSB (0 at the other three) | fast_cold | schematic, logic in d_cosim | signoff run in .ci/run, 25 Dec 2026 |
| power | at most 2.4 mW | 1.283 mW | typical | schematic, logic in d_cosim | signoff run in .ci/run, 25 Dec 2026 |
| model_sndr, model_agreement | at least 39 dB; at most 0.5 LSB | not built | | | pending |
| comparator_noise | stretch, no limit | 107.3 uV rms (.noise estimate) | slow_hot | schematic | signoff run in .ci/run, 25 Dec 2026 |
| logic_bench | no failed check | 0 of 49954 checks failed | | RTL in Verilator | signoff run in .ci/run, 25 Dec 2026 |
| logic_icarus_stretch | no failed check | 0 of 49954 checks failed | | RTL in Icarus | signoff run in .ci/run, 25 Dec 2026 |
| logic_reset | no unknown output | 0 | | RTL in Icarus | signoff run in .ci/run, 25 Dec 2026 |
| logic_early_valid (project row) | no early valid | 0 | | RTL in Icarus | signoff run in .ci/run, 25 Dec 2026 |
| logic_routing | no violation | 0 | | routed sky130hd | signoff run in .ci/run, 25 Dec 2026 |
| logic_slack_slow | at least 0 ns | 0.179 ns | ss_100C_1v60 | routed sky130hd | signoff run in .ci/run, 25 Dec 2026 |
| logic_slack_fast | at least 0 ns | 0.182 ns | ff_n40C_1v95 | routed sky130hd | signoff run in .ci/run, 25 Dec 2026 |

At fast_cold the converter reads 2, 37, 91, 218 and 253 one code high, so its offset there is about
half an LSB; at typical and slow_cold only 218 and 253 of the quiet inputs read high. The power row
is judged at typical only; the same runs read 1.018 mW at slow_hot, 1.096 mW at slow_cold and 1.601
mW at fast_cold.

Rows that are not met or not built yet are listed, with their figures and reasons, in
signoff/pending, which `make test` prints.

## Tools

The project needs these tools, all of which are on the machine kind it is developed on:

| Tool | Used for |
|---|---|
| signoff | sign-off of every row of the specification; only a last line `SIGNOFF PASS` is signed off |
| ngspice 45 with d_cosim | every transistor bench; the logic runs inside it through Verilator |
| Verilator, Icarus Verilog | the d_cosim library, logic_check (Verilator), logic_icarus and logic_reset (Icarus) |
| OpenROAD flow scripts, Yosys | logic_flow, the stock sky130hd flow of adc_logic |
| sky130A under PDK_ROOT | device models and the sky130_fd_sc_hd cells |
| Python 3 with NumPy and pytest | the measurement code and its tests |

## Use

From a fresh clone, the main job converts the eight code-centre inputs on transistors at the
typical corner and prints each code against its ideal value (about 21 minutes on one core):

    make adc-typical

The tests (unit tests of the measurement code, then `signoff run` on each configuration in
signoff/, then the open items) run with:

    make test

`.ci/run` installs what is missing and calls `make test`.

## Layout of the project

| Path | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; adc_core.spice joins them and is included by benches |
| rtl/ | adc_logic and its parts in SystemVerilog, and the d_cosim wrapper adc_logic_cosim |
| model/ | the real-number model of the analog part |
| verif/ | logic_check, logic_reset, and dac_patterns, which writes the DAC benches' select patterns from the decoder |
| benches/ | ngspice decks named after the specification's figures, and the adc_dc schedule |
| measure/ | measurement code (linearity, codes, schedule, flow figures) |
| flow/ | the OpenROAD flow configuration, constraints and slack report |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests; tests/faults holds the planted faults |
| doc/ | the design review and a note for each design failure met |

## Verification

Every transistor row of the specification has a bench in benches/, and `signoff run` runs each at
the four corners of the limits file: typical (tt, 1.8 V, 27 C), slow_hot (ss, 1.62 V, 85 C, high
resistors and capacitors), slow_cold (ss, 1.62 V, -20 C, low resistors) and fast_cold (ff, 1.98 V,
-20 C, low resistors and capacitors). dac_linearity also runs 20 mismatch samples at typical for
dac_dnl. The model rows have no bench yet and are pending.

| Bench | What it does | Prints |
|---|---|---|
| dac_linearity | 256 operating points of both DAC halves and the I-V converter, select patterns written by the SystemVerilog decoder | dnl_max_lsb, inl_max_lsb, each source's saturation margin |
| dac_step | full-scale DAC step into the sampling capacitor | settle_ns, the summing node's excursion |
| dac_psrr | AC on vdd at 1 MHz at words 0, 127, 128 and 255 | psrr_db, and each word's rejection |
| iv_loop, bias_loop, autozero_loop | loop gain broken inside the real loop with its real loads | pm_deg, unity-gain frequency |
| bias_startup | 1 us supply ramp | startup_us to 1 % of the final current |
| comparator_noise | .noise of the preamplifier, an estimate | noise_uv_rms |
| comparator_decision | a small overdrive through auto-zero and strobe | decision_errors, t_decision_ns |
| adc_dc | the whole converter with the logic in d_cosim, input through 1 kOhm, eight quiet conversions and 24 under supply edges | code_error_max_lsb, code_move_max_lsb, first_code_error_lsb, power_mw |
| logic_check, logic_icarus | all 256 code-centre inputs and both over-range inputs around the model, with the DAC word's sequence and timing | failures, checks |
| logic_reset | release from unknown state in Icarus | unknown_outputs, early_valid |
| logic_flow | the stock sky130hd flow of adc_logic, timed at its slow and fast Liberty corners with a 5 % derate | route_violations, slack_slow_ns, slack_fast_ns |

The supply ripple of adc_dc is a 30 mVpp square wave whose edges are placed, for each of the four
ripple inputs, 3 ns before az opens and 3 ns before the strobes at the code's two neighbouring
thresholds, in both polarities; code_move_max_lsb is the worst move against the same input's
quiet code. The bench starts with the sampling switches' bootstrap capacitors empty, and the
first valid code after reset is judged in the project's row adc_first_code.

Two faults are planted by `signoff run` in a copy of the project: tests/faults/dac_word_is_trial.patch
drives the DAC with the trial word instead of the trial minus one and must fail logic_bench, and
tests/faults/iv_feedback_capacitor_missing.patch removes the I-V converter's indirect compensation
and must fail iv_amp_phase_margin (22.6 deg at typical in a hand run of iv_loop). The circuit fault
that moves a model figure and the layout fault wait for their parts and are pending.

**Run time.** One adc_dc run at slow_hot was timed with `signoff sim` on 24 Dec 2026: 19 min 32 s
of wall time and 19 min 24 s of CPU on one thread. The same bench took 15 min 49 s at slow_cold and
17 min 6 s at fast_cold (25 Dec 2026), so its four corners come to about 75 CPU-minutes. Most of
the rest is dac_linearity: 24 runs (four corners and 20 samples) of about 5 CPU-minutes each,
because ngspice falls back to gmin stepping at nearly every one of the 256 operating points with
the I-V converter's class AB output in the loop. The first whole `.ci/run` on a clean clone (25 Dec
2026) took 225 CPU-minutes and 37 minutes of wall time on eight cores, over twice the plan's 105
CPU-minutes. The operating-point convergence of dac_linearity is the first thing to improve.

**Not run or not met.** No block is drawn or extracted yet, so every figure above is from the
schematic netlists. Not yet run: the model bench and its parameter fit, 20 mismatch samples of
adc_dc, and the range crossings as a target; a hand run of dac_psrr at fast process, 85 C and
1.62 V read 17.7 dB. These and the figures that miss the plan's budgets are listed with their
reasons in signoff/pending, which `make test` prints after the sign-off runs.
