# Cowslip build and test targets. Run from the project root.

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

.PHONY: netlists stim all setup rtl test-rtl test tt clean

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

# ---- Set-up: build/venv (scripts/setup.sh), then the logic -------------------------------
# scripts/setup.sh makes build/venv from requirements.txt (again only when either changed).

VENV_BIN := $(CURDIR)/$(BUILD)/venv/bin

setup:
	bash scripts/setup.sh
	$(MAKE) --no-print-directory rtl

# ---- The tests: tests/*.py --------------------------------------------------------------
# With build/venv's python3, first on PATH for any python3 a test starts.
# pytest exits 5 when it collects no test, which fails here like any other non-zero exit.
# Its cache and Python's bytecode stay under build/ (.ci/run also points TMPDIR there).

test: setup
	PATH=$(VENV_BIN):$$PATH PYTHONPYCACHEPREFIX=$(CURDIR)/$(BUILD)/pycache $(VENV_BIN)/python3 -m pytest -q \
	  -o cache_dir=$(CURDIR)/$(BUILD)/pytest-cache tests

# ---- The whole macro at the typical corner ----------------------------------------------
# Every bench of signoff/cowslip.toml once at tt, each figure printed; the mismatch rows'
# samples are left out (bl_diff and sa_offset still run once, without mismatch). Over an hour.
# Needs PDK_ROOT, ngspice and signoff. Logs and figures in build/tt.

TT_BENCHES := march burst_fast burst_ln ln_switch bl_diff sa_offset startup butterfly crossing

tt: setup
	PATH=$(VENV_BIN):$$PATH signoff sim signoff/cowslip.toml $(TT_BENCHES) --corner tt --samples 0 --out $(BUILD)/tt

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/pycache $(BUILD)/pytest-cache

# ---- Generated netlists and stimulus (committed; run after editing a generator) -----------
netlists:
	python3 scripts/gen_netlists.py

stim:
	python3 benches/gen_stim.py
