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
                         bias (vref across 7.03 kOhm, replica P-to-N)
```

## Pins

cells/adc_core.spice is the analog part; rtl/adc_logic drives its controls and select lines.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V for the I-V converter, comparator, sample-and-hold and the switch drivers; the P half's dumped current returns to vss, the N half's to vdd |
| vdd_mirror, vss_mirror | supply | the bias (reference bank, replica, cascode generators) and the DAC sources: vdd_mirror feeds the P half, vss_mirror the N half. Each joins vdd or vss at the pad by a strap of its own, which no other block's current shares |
| vin | input | 0.5 V to 1.3 V, sampled through S1 |
| vref | input | 0.9 V reference; it feeds gates only |
| ibias | input | 10 uA into the amplifier bias |
| track, az, strobe | input | sample, auto-zero and latch controls from adc_logic |
| p_out_sel[7:0], p_seg_sel[7:0], p_dump_sel[7:0], p_fine[3:0], p_half_on | input | P half selects from the switch decoder |
| n_out_sel[7:0], n_seg_sel[7:0], n_dump_sel[7:0], n_fine[3:0], n_half_on | input | N half selects from the switch decoder |
| dout | output | comparator decision, 1 when vin lies above the DAC level |

## Model

model/skasegadc.sv has the IP's pins (vin and vref as real numbers in volts, clk, rst_n, d[7:0],
valid) and joins rtl/adc_logic with the real-number model of the analog part, so a chip's
simulation needs one instance. The model adds each half's coarse-source, divider-leg and half-unit
currents and multiplies them by that half's transresistance, samples vin when auto-zero opens,
lets the DAC settle with the I-V loop's time constant, and gives the comparator its offset and a
seeded noise sized from .noise. Its parameters come from a file, one for each corner in
model/parameters/, written by the model bench from element runs of the transistor blocks at that
corner. doc/datasheet.rst gives its equations and parameters.

## Results

Every row of both configurations at every corner is in doc/results.md, written by
measure/results.py from the values of the clean-clone `.ci/run` of 27 Dec 2026 on commit e5dd7ac
(`signoff run` of both configurations). In both configurations the DAC halves are extracted from
their drawn layout (capacitance only); the bias, I-V converter, sample-and-hold and comparator are
schematics with junction areas and estimated wire loads, and the logic runs in d_cosim. The main
rows, worst over the five corners:

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| adc_dc | at most 1 LSB | 0 LSB at four corners, 1 LSB at fast_cold | fast_cold | extracted DAC |
| adc_supply_ripple | at most 1 LSB | 0 or 1 LSB | fast_cold | extracted DAC |
| adc_first_code (project row) | at most 1 LSB, after the 80-cycle (2.5 us) reset that adc_dc applies | 0 LSB | every corner | extracted DAC |
| power | at most 2.4 mW | 1.776 mW | typical | extracted DAC |
| dac_dnl | at most 0.6 LSB, 20 samples | 0.282 LSB | typical sample 9 | extracted DAC |
| dac_inl | at most 1 LSB | 0.358 LSB | fast_cold | extracted DAC |
| dac_settling | at most 45 ns, against the word's DC level | 41.1 ns | slow_hot | extracted DAC |
| dac_settling_slow_hot_high_supply (project row) | at most 45 ns at ss, 1.98 V, 85 C, high resistors and capacitors | 45.33 ns, unmet after three recorded attempts | that case | extracted DAC |
| dac_step_residue (project row) | at most 0.1 LSB at the next trial | 0.076 LSB | fast_hot | extracted DAC |
| iv, bias and auto-zero phase margins | at least 55 deg | 57.0, 69.0 and 78.1 deg | fast_hot, slow_cold, slow_cold | extracted DAC |
| iv_gain_margin (project row) | at least 10 dB | 5.3 dB, unmet after three recorded attempts | fast_hot | extracted DAC |
| bias_startup | at most 10 us | 6.51 us | slow_cold | extracted DAC |
| dac_psrr | at least 30 dB | 32.3 dB | slow_cold | extracted DAC |
| dac_psrr (drawn configuration) | at least 30 dB | 32.3 dB | slow_cold | extracted DAC |
| dac_rail (project row) | at most 0.25 LSB with 1 Ohm in each strap | 0.073 LSB | slow_cold | extracted DAC |
| dac_saturation_margin (project row) | at least 15 mV | 58.6 mV | slow_cold | extracted DAC |
| dac_gain_error (project row) | at most 0.127 LSB | 0.1267 LSB | fast_cold | extracted DAC |
| dac_gain_spread_p, _n (project rows) | at most 0.253 LSB, sigma of 20 samples | 0.245 and 0.248 LSB | typical samples | extracted DAC |
| comparator_decision, _time (project rows) | no error; at most 12 ns | 0 errors; 1.30 ns | slow_cold | extracted DAC |
| adc_dc over mismatch (`make adc-mismatch`, outside CI) | at most 1 LSB of code error and move | 1 LSB in 11 of 20 samples, 0 in the nominal run | typical samples | extracted DAC |
| comparator_noise | stretch, no limit | 130.8 uV rms, a .noise estimate with the summing node's noise | slow_hot | extracted DAC |
| logic rows | no failure or violation, no negative slack | 0 failures, 0 violations, slack 0.179 ns slow and 0.182 ns fast | | RTL, routed sky130hd |
| model_sndr | at least 39 dB, stretch 44 dB | 48.86 dB (ENOB 7.82) | fast_cold | model, parameters from the extracted DAC |
| model_agreement | at most 0.25 LSB | 0.032 LSB against a 256-word transistor sweep | slow_cold | model against the extracted DAC |

Every row of the specification holds at the five corners on the extracted DAC halves, the model's
rows and the model's stretch row among them, but the I-V loop's gain margin, which is open
in signoff/pending with its attempts. A full-scale step settles in 45.33 ns at slow process,
1.98 V and 85 C with high resistors, a crossing of the ranges that the project row
dac_settling_slow_hot_high_supply runs at every sign-off; it is open in signoff/pending with its
attempts (doc/notes/dac-segment-recovery.md). The converter holds 1 LSB over the 20 mismatch
samples of doc/adc_mismatch.md. doc/datasheet.rst gives every row's least, typical and greatest figure with
its source, and doc/model_records.md the model's code density and SNDR over input frequency and
amplitude at each corner (`make model-records`, from the parameter files of the clean-clone CI run
on f227c63, whose values the run above repeats): no
missing code, DNL within 0.16 LSB and best-fit INL within 0.35 LSB, and transitions within
0.53 LSB of their ideal levels, the worst at code 137 at fast_cold.

## Tools

The project needs these tools, all of which are on the machine kind it is developed on:

| Tool | Used for |
|---|---|
| signoff | sign-off of every row of the specification; only a last line `SIGNOFF PASS` is signed off |
| ngspice 45 with d_cosim | every transistor bench; the logic runs inside it through Verilator |
| Verilator, Icarus Verilog | the d_cosim library, logic_check (Verilator), logic_icarus and logic_reset (Icarus) |
| OpenROAD flow scripts, Yosys | logic_flow, the stock sky130hd flow of adc_logic |
| KLayout's Python module (klayout.db) | layout/dac_layout.py, which draws both DAC halves; `.ci/run` installs the PyPI package klayout where the machine's $PYTHON_EXE lacks it |
| Magic, netgen | DRC, extraction and LVS of the drawn halves, run by signoff |
| sky130A under PDK_ROOT | device models, the sky130_fd_sc_hd cells and their GDS |
| Python 3 with NumPy and pytest | the measurement code and its tests |
| matplotlib | the datasheet's plots (`make datasheet`), from PyPI through requirements.txt |

## Use

From a fresh clone, the main job converts the eight code-centre inputs on transistors at the
typical corner and prints each code against its ideal value (about 20 minutes on one core):

    make adc-typical

The tests (unit tests of the measurement code, then `signoff run` on both configurations in
signoff/ side by side, then the open items) run with:

    make test

`.ci/run` installs what is missing and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| make layout | draws both DAC halves into build/layout/ |
| make layout-plots | renders doc/plots/dac_p_half_layout.png and dac_n_half_layout.png |
| make crossings | runs each block's shortest benches at the range's crossings (verif/crossings.toml) and writes doc/crossings.md |
| make adc-mismatch | runs adc_dc at typical over its nominal run and 20 mismatch samples and writes doc/adc_mismatch.md |
| make model-parameters | copies the model bench's parameter file of each corner from the sign-off run in build/signoff to model/parameters/ |
| make model-records | runs the model's code-density test and its SNDR over input frequency and amplitude at every corner and writes doc/model_records.md |
| make datasheet | draws the datasheet's plots into doc/plots/ and writes doc/datasheet_characteristics.rst from the sign-off run in build/signoff |

## Layout of the project

| Path | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; adc_core.spice joins them and is included by benches |
| layout/ | dac_layout.py, the klayout.db script that draws both DAC halves, and its plot generator |
| rtl/ | adc_logic and its parts in SystemVerilog, and the d_cosim wrapper adc_logic_cosim |
| model/ | the real-number model: skasegadc.sv (the IP's pins), adc_analog_model.sv, and a parameter file a corner in parameters/ |
| verif/ | logic_check, logic_reset, dac_patterns (the DAC benches' select patterns from the decoder), the model's sine, ramp and level benches, and the crossings' corners |
| benches/ | ngspice decks named after the specification's figures, and the adc_dc schedule |
| measure/ | measurement code (linearity and gain, codes, schedule, spectrum, code density, flow figures), the model bench, the record writers and the datasheet's generator |
| flow/ | the OpenROAD flow configuration, constraints and slack report |
| signoff/ | both sign-off configurations, the locked limits and the open items |
| tests/ | unit tests; tests/faults holds the planted faults |
| doc/ | the datasheet, the design review, a note for each design failure met, the plots and the written records |

## Layout

Both DAC halves are drawn by layout/dac_layout.py as shapes on the kit's layers, with the select
buffers placed from the kit's GDS; layout/README.md gives the floorplan. The eight coarse sources
form a common-centroid array of four rows in which each source has one two-finger unit a row,
point-symmetric about the array's centre, with dummy gates at the row ends. The divider's 16 units
are interdigitated about their centre, and the switches and their drivers stand in a row toward sum.

| Cell | Size (um) | DRC (KLayout, Magic) | LVS |
|---|---|---|---|
| dac_p_half | 243.2 x 249.8 | 0, 0 | match, 395 devices |
| dac_n_half | 278.5 x 80.0 | 0, 0 | match, 445 devices |

![dac_p_half](doc/plots/dac_p_half_layout.png)
![dac_n_half](doc/plots/dac_n_half_layout.png)

The drawn halves are judged in signoff/skasegadc_dac.toml (kind analog): DRC, LVS, extraction
(capacitance only) and dac_psrr on the extracted halves at the five corners, with the bias, I-V
converter and sample-and-hold as schematics. The kit's models give a narrow finger another
current than one wide device of the same W/L (doc/notes/dac-source-finger-width.md), so the bias's
references, its replica and the halves' schematics are all fingers of the drawn width.

signoff/skasegadc.toml simulates the extracted halves in every bench of the converter, with the
bias, I-V converter, sample-and-hold and comparator as schematics. The halves' schematics list
every device finger by finger as drawn and carry the extracted wire loads, so a `--schematic` run
stays close to the drawn one (doc/notes/dac-segment-handover.md).

## Verification

Every transistor row of the specification has a bench in benches/, and `signoff run` runs each at
the five locked corners: typical (tt, 1.8 V, 27 C), slow_hot (ss, 1.62 V, 85 C, high resistors and
capacitors), slow_cold (ss, 1.62 V, -20 C, low resistors), fast_cold (ff, 1.98 V, -20 C, low
resistors and capacitors) and fast_hot (ff, 1.62 V, 85 C, low resistors and capacitors).
dac_linearity also runs 20 mismatch samples at typical for dac_dnl and the gain spread rows.

| Bench | What it does | Prints |
|---|---|---|
| dac_linearity | 256 operating points of both DAC halves, the bias and the I-V converter, select patterns written by the SystemVerilog decoder | dnl_max_lsb, inl_max_lsb, each half's full-scale gain error, each coarse source's saturation margin |
| dac_step | full-scale DAC steps into the sampling capacitor, each lone step from the first word's operating point and a back-to-back pair, judged against the second word's DC level | settle_ns (worse lone step), residue_lsb at the next trial, the sequence's figures, the summing node's excursion |
| dac_psrr | AC on vdd at 1 MHz at words 0, 127, 128 and 255 | psrr_db, and each word's rejection |
| dac_rail | adc_core with 1 Ohm in each supply strap, operating points at words 0, 127, 128 and 255 against the same run without the drops | rail_error_max_lsb |
| iv_loop, bias_loop, autozero_loop | loop gain broken inside the real loop with its real loads; autozero_loop has the real DAC halves; iv_loop with the top plate held and floating | pm_deg, unity-gain frequency; iv_loop also gm_db over every -180 deg crossing and return_min_db |
| bias_startup | 1 us supply ramp with adc_core, each half at full scale into the I-V converter | startup_us to 1 % of the final current |
| comparator_noise | .noise of the preamplifier at its trip point with the real bias, DAC halves and I-V converter on sum, an estimate | noise_uv_rms |
| comparator_decision | adc_core in three conversions: 1 LSB either side of levels 127 and 129 with the DAC changing half, and 0.5 LSB against the previous decision after the steps from word 127 to 63 and to 191 | decision_errors, t_decision_ns, each new case's overdrive at the strobe |
| switch_resistance | on-resistance of S1 and S2 over 0.5 V to 1.3 V after their bootstrap capacitors charge | ron_max_ohm |
| adc_dc | the whole converter with the logic in d_cosim, input through 1 kOhm, eight quiet conversions (codes 2, 37, 64, 127, 128, 191, 218, 253) and 24 under supply edges | code_error_max_lsb, code_move_max_lsb, first_code_error_lsb, power_mw |
| model | a command bench (measure/model_bench.py): element runs of the bias, both extracted DAC halves, the I-V converter, sample-and-hold and comparator at the corner write the model's parameter file, and the model converts a coherent 1024-point, 31-cycle sine at -0.5 dBFS in Icarus | sndr_db, enob, sfdr_db, the comparator's .noise estimate, the settling time constant |
| model_levels | the same element runs, then a separate 256-word transistor sweep through the decoder compared with the model's 256 levels | dac_level_error_max_lsb and its word |
| logic_check, logic_icarus | all 256 code-centre inputs and both over-range inputs around the model, with the DAC word's sequence and timing | failures, checks |
| logic_reset | release from unknown state in Icarus | unknown_outputs, early_valid |
| logic_flow | the stock sky130hd flow of adc_logic, timed at its slow and fast Liberty corners with a 5 % derate | route_violations, slack_slow_ns, slack_fast_ns |

The supply ripple of adc_dc is a 30 mVpp square wave whose edges are placed, for each of the four
ripple inputs, 3 ns before az opens and 3 ns before the strobes at the code's two neighbouring
thresholds, in both polarities; code_move_max_lsb is the worst move against the same input's
quiet code. The bench starts with the sampling switches' bootstrap capacitors empty, and the
first valid code after reset is judged in the project's row adc_first_code.

Four faults are planted by `signoff run` in a copy of the project, and the CI run above caught all
four: tests/faults/dac_word_is_trial.patch drives the DAC with the trial word instead of the trial
minus one and must fail logic_bench; tests/faults/iv_feedback_capacitor_missing.patch removes the
capacitor across the I-V converter's feedback resistor and must fail iv_amp_phase_margin (27.2 deg
at typical in a hand run of iv_loop on the extracted halves); tests/faults/layout_dropped_via.patch
drops the second via under every cascode's source bar in the layout script and must fail LVS of
the drawn halves; tests/faults/layout_centroid_entry.patch names source 6 where source 0 belongs
in one entry of the coarse sources' common-centroid table, which the element runs measure as
drawn, and must fail model_sndr (30.8 to 30.9 dB at the five corners in the CI run above;
doc/notes/model-circuit-fault.md).

**Run time.** The clean-clone `.ci/run` of 27 Dec 2026 on commit e5dd7ac (empty HOME, both
configurations side by side, extracted DAC halves in both, every fault) exited 0 in 30 min 28 s of
wall time and 223 CPU-minutes on eight cores, over the 30 minutes and 200 CPU-minutes aimed at
(signoff/pending, ci_time); a second clean-clone run on 78392a6, which changed only the datasheet
generator, its tests and documents, gave the same figures and outcomes in 34 min 0 s and
245 CPU-minutes. Its five adc_dc runs took 19.4 to 22.3 minutes each on one thread,
with KLU, trtol 7 and a 10 ns step limit (doc/notes/adc-dc-simulation-time.md);
comparator_decision, bias_startup, dac_step, iv_loop and comparator_noise's operating points also
use KLU (doc/notes/ci-run-time.md). model_levels took 2.5 to 8.2 minutes a corner, most of it in
its 256-word transistor sweep, and the model bench 0.9 to 1.5 minutes; the model's planted fault
reruns only the latter, so the three faults of skasegadc took 95 s after the rows. dac_linearity
falls back to gmin stepping only at fast_cold, 7 times, and solves every other point directly.

**Not run or not met.** doc/crossings.md is written by `make crossings` (27 Dec 2026, extracted
halves, 27 cases in 45 minutes on eight cores), with sf and fs at both supply ends, both
temperature ends and both resistor corners, and slow process at 1.98 V and 85 C. Its misses are
open in signoff/pending: iv_gain_margin at 20 of the 24 crossings (3.3 dB at worst), the I-V
loop's phase margin at fs, 85 C, low resistors (49.7 deg at 1.62 V, 53.8 deg at 1.98 V),
dac_gain_error at five skewed cases (0.352 LSB at sf, 1.62 V, -20 C, low resistors, where the
reference amplifier's input pair is left 10 mV above its vdsat), dac_settling at slow process, sf
and fs, 1.98 V, 85 C, high resistors (45.3, 45.2 and 45.7 ns), dac_step_residue at fs, 1.62 V, high
resistors (0.142 LSB), and comparator_decision at slow process, 1.98 V, 85 C, high resistors (one
wrong decision, 16.4 ns). dac_linearity at sf, 1.98 V, -20 C took 27 of signoff's 30 minutes
there. The project row dac_settling_slow_hot_high_supply runs its case, slow_hot at 1.98 V, at
every crossing too, so the record also lists it at sf and fs with 1.98 V. doc/adc_mismatch.md is
written by `make adc-mismatch` (26 Dec 2026, extracted halves, 94 minutes on seven cores): every one of the
21 runs held 1 LSB of code error and of move. Seven of the 20 samples read at least one quiet code one
off, and 13 of those 14 quiet misses read high (218 in 6 samples, 253 in 5, 2 in 2, 37 in 1; code 2
read low once). These and every figure that misses are listed with their reasons in
signoff/pending, which `make test` prints after the sign-off runs.
