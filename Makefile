# Cowslip build and test targets. Run from the project root.

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

.PHONY: all rtl test-rtl clean

all: rtl

# ---- The logic: March C- controller -------------------------------------------------------
# march4.vvp is what the d_cosim model in benches/inc/march_driver.inc loads (sim_args).

RTL_SRC := rtl/march_bist.sv

rtl: $(BUILD)/rtl/march4.vvp $(BUILD)/rtl/march16.vvp

$(BUILD)/rtl/march%.vvp: rtl/march_cosim.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s march_cosim -P march_cosim.WORDS=$* -o $@ rtl/march_cosim.sv $(RTL_SRC)

$(BUILD)/rtl/tb_march.vvp: rtl/tb_march.sv rtl/march_cosim.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_march -o $@ $(RTL_SRC) rtl/march_cosim.sv rtl/tb_march.sv

# The Icarus bench: WORDS = 4 and 16, planted faults, reset. Ends with "N passed, N failed".
test-rtl: $(BUILD)/rtl/tb_march.vvp
	$(VVP) -n $<

clean:
	rm -rf $(BUILD)/rtl
