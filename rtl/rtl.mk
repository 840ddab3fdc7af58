RTL_TOP     := sar_trim
RTL_SOURCES := rtl/sar_trim.sv
RTL_BUILD   := build/rtl
RTL_VVP     := $(RTL_BUILD)/$(RTL_TOP).vvp

IVERILOG ?= iverilog
YOSYS    ?= yosys

.PHONY: rtl rtl-synth rtl-clean

# compiled design that d_cosim runs through ivlng
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

# generic synthesis, fails on any inferred latch
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/$(RTL_TOP).synth.log \
	  -p "read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); check -assert; select -assert-none t:\$$*dlatch* t:\$$_DLATCH*"

rtl-clean:
	rm -rf $(RTL_BUILD)
