# Cowslip build and test targets. Run from the project root.

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

.PHONY: netlists stim all setup setup-venv rtl layout test-rtl bist flow test tt ranges writes finestep datasheet clean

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

# The model's March bench and the controller's reset test (signoff's bist and bist_reset).
bist:
	python3 model/bist.py bist
	python3 model/bist.py reset

# The controller through the stock ORFS flow in build/flow (signoff's bist_flow).
flow:
	bash flow/run.sh

# The datasheet's plots and row table from a run of signoff/cowslip.toml: make datasheet RUN=Z
datasheet: setup-venv
	$(if $(RUN),,$(error give the run's name: make datasheet RUN=NAME [OUT=folder]))
	$(VENV_BIN)/python3 scripts/datasheet.py $(RUN) $(or $(OUT),$(BUILD)/signoff/cowslip)

# ---- The drawn core: build/layout/BLOCK.gds ----------------------------------------------

layout: setup-venv
	$(VENV_BIN)/python3 layout/core.py

# ---- Set-up: build/venv (scripts/setup.sh), then the logic -------------------------------
# scripts/setup.sh makes build/venv from requirements.txt (again only when either changed).

VENV_BIN := $(CURDIR)/$(BUILD)/venv/bin

setup-venv:
	bash scripts/setup.sh

setup: setup-venv
	$(MAKE) --no-print-directory rtl layout

# ---- The tests: tests/*.py --------------------------------------------------------------
# With build/venv's python3, first on PATH for any python3 a test starts.
# pytest exits 5 when it collects no test, which fails here like any other non-zero exit.
# Its cache and Python's bytecode stay under build/ (.ci/run also points TMPDIR there).

test: setup
	PATH=$(VENV_BIN):$$PATH PYTHONPYCACHEPREFIX=$(CURDIR)/$(BUILD)/pycache $(VENV_BIN)/python3 -m pytest -q \
	  -o cache_dir=$(CURDIR)/$(BUILD)/pytest-cache tests

# ---- The whole macro at the typical corner ----------------------------------------------
# Every bench of signoff/cowslip.toml once at tt, side by side (as many at once as memory
# holds, as in CI), each figure printed; the mismatch rows' samples are left out (bl_diff and
# sa_offset still run once, without mismatch). About one whole-macro run, the March's.
# Needs PDK_ROOT, ngspice and signoff. Logs and figures in build/tt.

TT_BENCHES := march burst_fast burst_ln ln_switch write_read bl_diff sa_offset startup butterfly crossing crossing_ln model model_rail bist bist_reset bist_flow

tt: setup
	PATH=$(VENV_BIN):$$PATH signoff sim signoff/cowslip.toml $(TT_BENCHES) --corner tt --samples 0 \
	  -j $$(bash scripts/jobs.sh) --out $(BUILD)/tt

# ---- The crossings of the ranges (outside CI) ---------------------------------------------
# Each block's shortest bench at slow and cold (the locked ss), fast and hot at 1.62 V, and the
# passives against the transistors (res and cap high with ff, low with ss). Prints signoff's
# table of each configuration; the results are recorded in doc/design-notes.md.

RANGE_CORNERS := ss,ff_hot_low,ff_rc_high,ss_rc_low
RANGE_BENCHES := crossing crossing_ln bl_diff sa_offset butterfly

ranges: setup
	PATH=$(VENV_BIN):$$PATH signoff sim benches/ranges/ranges.toml $(RANGE_BENCHES) --corner $(RANGE_CORNERS) \
	  --samples 0 -j $$(bash scripts/jobs.sh) --out $(BUILD)/ranges/cowslip; cat $(BUILD)/ranges/cowslip/spec/table.md
	for pair in rsb_rail:rsb_rail_tau replica_col:fall sae_drv:delay; do \
	  block=$${pair%%:*}; bench=$${pair#*:}; \
	  signoff sim benches/ranges/$$block.toml $$bench --corner $(RANGE_CORNERS) --out $(BUILD)/ranges/$$block \
	    || exit 1; cat $(BUILD)/ranges/$$block/spec/table.md; done

# ---- Writes at the crossings of the ranges (outside CI) ---------------------------------------
# write_cold and write_cold_ln at tt, ss and ff (each with its passives) at 1.62 and 1.98 V and
# -40 and 105 C: every write right, and d_lead_ns, D at the write drivers ahead of the wordline.
# Results in doc/design-notes.md (note 58).

WRITE_POINTS := 1.62:-40 1.62:105 1.98:-40 1.98:105

writes: setup
	mkdir -p $(BUILD)/writes
	for c in tt ss ff; do for p in $(WRITE_POINTS); do echo "$$c $${p%%:*} $${p#*:}"; done; done | \
	  xargs -P 2 -L 1 sh -c 'PATH=$(VENV_BIN):$$PATH signoff sim signoff/cowslip.toml write_cold write_cold_ln \
	    --corner $$0 --at vdd=$$1 --at temp=$$2 --at vdig=$$1 -j 2 --out $(BUILD)/writes/$$0_$$1_$$2 > $(BUILD)/writes/$$0_$$1_$$2.log 2>&1 \
	    || { echo "writes: $$0 $$1 V $$2 C failed"; exit 255; }'
	cat $(BUILD)/writes/*.log

# ---- CI's integration settings against a fine step (outside CI) ------------------------------
# burst_ln at one corner with a 5 ps step cap, against CI's 100 ps cap (both reltol 1e-3); the
# two figures are recorded in doc/design-notes.md. Hours long.

FINE_CORNER ?= tt

# The fine deck is burst_ln.sp itself with the .tran line and the include paths rewritten
# (build/fine/burst_ln_fine.sp), so that the two cannot drift apart.
FINE_TRAN = .tran 5p 560n 0 5p

$(BUILD)/fine/burst_ln_fine.sp: benches/burst_ln.sp
	mkdir -p $(@D)
	sed -e '1s/^\* burst_ln:/* burst_ln_fine (generated from benches\/burst_ln.sp by make finestep): 5 ps step cap;/' \
	    -e 's#^\.include \.\./#.include ../../#' -e 's#^\.include inc/#.include ../../benches/inc/#' \
	    -e 's#^\.tran .*#$(FINE_TRAN)#' $< > $@
	grep -qx '$(FINE_TRAN)' $@

finestep: setup $(BUILD)/fine/burst_ln_fine.sp
	PATH=$(VENV_BIN):$$PATH signoff sim benches/fine/fine.toml burst_ln_fine burst_ln --corner $(FINE_CORNER) \
	  -j 2 --out $(BUILD)/finestep

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/pycache $(BUILD)/pytest-cache

# ---- Generated netlists and stimulus (committed; run after editing a generator) -----------
netlists:
	python3 scripts/gen_netlists.py

stim:
	python3 benches/gen_stim.py
