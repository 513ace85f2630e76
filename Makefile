RTL := rtl/switch_decoder.sv rtl/sar_register.sv rtl/adc_control.sv rtl/adc_logic.sv
COSIM_TOP := rtl/adc_logic_cosim.sv
BUILD := build
IVERILOG := iverilog -g2012 -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array

.PHONY: all dac-patterns cosim clean

all: dac-patterns cosim adc-dc-stimulus layout

dac-patterns: $(BUILD)/dac/select_sweep.inc

$(BUILD)/dac/select_sweep.inc: verif/dac_patterns.sv rtl/switch_decoder.sv
	mkdir -p $(BUILD)/dac
	$(IVERILOG) -o $(BUILD)/dac/dac_patterns.vvp verif/dac_patterns.sv rtl/switch_decoder.sv
	vvp -n $(BUILD)/dac/dac_patterns.vvp +out=$@

cosim: $(BUILD)/cosim/adc_logic_cosim.so

# vlnggen names its library after a .v argument, and with .sv sources it writes plain .so
$(BUILD)/cosim/adc_logic_cosim.so: $(COSIM_TOP) $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b -q -- vlnggen --top-module adc_logic_cosim $(addprefix $(CURDIR)/,$(COSIM_TOP) $(RTL)) > vlnggen.log 2>&1
	mv $(BUILD)/cosim/.so $@

clean:
	rm -rf $(BUILD)

.PHONY: adc-dc-stimulus
adc-dc-stimulus: $(BUILD)/adc_dc/stimulus.inc

$(BUILD)/adc_dc/stimulus.inc: benches/adc_dc_schedule.txt measure/adc_schedule.py
	mkdir -p $(BUILD)/adc_dc
	python3 -m measure.adc_schedule $< $@

# logic benches around the real-number model
LOGIC_BENCH := model/adc_analog_model.sv $(RTL)
VERILATOR_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style

.PHONY: logic-check logic-icarus logic-reset
logic-check:
	rm -rf $(BUILD)/logic/check && mkdir -p $(BUILD)/logic/check
	verilator $(VERILATOR_FLAGS) --top-module logic_check --Mdir $(BUILD)/logic/check -o logic_check \
		verif/logic_check.sv $(LOGIC_BENCH) > $(BUILD)/logic/check/build.log 2>&1 || (cat $(BUILD)/logic/check/build.log; exit 1)
	$(BUILD)/logic/check/logic_check

logic-icarus:
	rm -rf $(BUILD)/logic/icarus && mkdir -p $(BUILD)/logic/icarus
	$(IVERILOG) -o $(BUILD)/logic/icarus/logic_check.vvp verif/logic_check.sv $(LOGIC_BENCH)
	vvp -n $(BUILD)/logic/icarus/logic_check.vvp

logic-reset:
	rm -rf $(BUILD)/logic/reset && mkdir -p $(BUILD)/logic/reset
	$(IVERILOG) -o $(BUILD)/logic/reset/logic_reset.vvp verif/logic_reset.sv $(LOGIC_BENCH)
	vvp -n $(BUILD)/logic/reset/logic_reset.vvp

# the project's test command: unit tests, then every sign-off configuration, then the open items
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff
test: all unit signoff

unit:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when both are done.
signoff: all
	mkdir -p $(BUILD)/logs
	status=0; pids=""; \
	for configuration in $(CONFIGURATIONS); do \
		signoff run $$configuration > $(BUILD)/logs/$$(basename $$configuration .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for configuration in $(CONFIGURATIONS); do \
		cat $(BUILD)/logs/$$(basename $$configuration .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the main job: the transistor converter at typical on the eight code-centre inputs
.PHONY: adc-typical
adc-typical: all
	signoff sim signoff/skasegadc.toml adc_dc --corner typical

# records too long for CI, written under doc/ with their failures
.PHONY: crossings adc-mismatch
crossings: all
	python3 -m measure.crossings doc/crossings.md

adc-mismatch: all
	python3 -m measure.adc_mismatch doc/adc_mismatch.md

# both DAC halves drawn with klayout.db, and the schematic copies without estimated wire loads for LVS
PYTHON_EXE ?= python3
LAYOUT_CELLS := dac_p_half dac_n_half

.PHONY: layout layout-plots
layout: layout/dac_layout.py $(addprefix cells/,$(addsuffix .spice,$(LAYOUT_CELLS)))
	mkdir -p $(BUILD)/layout/schematic
	$(PYTHON_EXE) layout/dac_layout.py $(BUILD)/layout
	for cell in $(LAYOUT_CELLS); do grep -v '^cwire_' cells/$$cell.spice > $(BUILD)/layout/schematic/$$cell.spice; done

layout-plots: layout
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout doc/plots

# datasheet plots and characteristics table
# It runs in python3 with requirements.txt, since the EDA Python of PYTHON_EXE has no matplotlib.
RUN ?= the last sign-off run in build/signoff

.PHONY: datasheet
datasheet: layout-plots
	python3 -m measure.datasheet $(BUILD)/signoff doc --run "$(RUN)"

# the model's parameter files, one a corner, from the model bench's runs in a sign-off run
MODEL_CORNERS := typical slow_hot slow_cold fast_cold fast_hot

.PHONY: model-parameters
model-parameters:
	mkdir -p model/parameters
	for corner in $(MODEL_CORNERS); do \
		file=$(BUILD)/signoff/skasegadc/spec/model/$$corner/model_parameters.txt; \
		test -s $$file || { echo "model-parameters: $$file is missing" >&2; exit 1; }; \
		{ head -1 $$file; echo "# copied by make model-parameters from the sign-off run in $(BUILD)/signoff ($(RUN))"; \
		  tail -n +2 $$file; } > model/parameters/$$corner.txt; \
	done

# the model's code density and spectra at every corner with a parameter file, outside CI
.PHONY: model-records
model-records:
	python3 -m measure.model_records doc/model_records.md
