RTL := rtl/switch_decoder.sv rtl/sar_register.sv rtl/adc_control.sv rtl/adc_logic.sv
COSIM_TOP := rtl/adc_logic_cosim.sv
BUILD := build
IVERILOG := iverilog -g2012 -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array

.PHONY: all dac-patterns cosim clean

all: dac-patterns cosim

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
