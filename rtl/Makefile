# Logic builds, written under build/rtl at the repository root

ROOT  := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/rtl

IVERILOG ?= iverilog
YOSYS    ?= yosys

SOURCES     := woomix_cal.sv
COSIM       := woomix_cal_cosim.sv
TESTBENCHES := woomix_cal_tb woomix_cal_reset_tb

.PHONY: all cosim bench synth clean

all: cosim

cosim: $(BUILD)/woomix_cal.vvp

# ngspice's ivlng loads this file with its own libvvp and ivlng.vpi, so a plain vvp target is all it needs
$(BUILD)/woomix_cal.vvp: $(COSIM) $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s woomix_cal_cosim -o $@ $(COSIM) $(SOURCES)

# self-checking testbenches, run by benches/sar.py or by hand with vvp -n
bench: $(TESTBENCHES:%=$(BUILD)/%.vvp)

$(TESTBENCHES:%=$(BUILD)/%.vvp): $(BUILD)/%.vvp: %.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $< $(SOURCES)

synth: $(BUILD)/woomix_cal_synth.json

$(BUILD)/woomix_cal_synth.json: $(SOURCES) | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/woomix_cal_synth.log \
		-p "read_slang $(SOURCES); synth -top woomix_cal; stat; write_json $@"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
