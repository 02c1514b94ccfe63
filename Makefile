SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

BUILD := build
COSIM_DIR := $(BUILD)/cosim
RTL_DIR := $(BUILD)/rtl
SEQUENCER_RTL := rtl/sequencer.sv rtl/hakea_seq_cosim.sv
COSIM_LIB := $(COSIM_DIR)/hakea_seq_cosim.so

VENV := $(BUILD)/venv

export OMP_NUM_THREADS := 1
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: cosim test-rtl lint-rtl

# D_COSIM LIBRARY
# vlnggen names the library after its first .v argument, so the wrapper is
# linked in under that name and -sv keeps SystemVerilog parsing. ngspice
# lowers the case of paths, so the library path must stay lowercase.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(SEQUENCER_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/hakea_seq_cosim.sv $(COSIM_DIR)/hakea_seq_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module hakea_seq_cosim --build-jobs 2 \
		hakea_seq_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "FAIL: vlnggen made no $@"; exit 1; }

# RTL CHECKS
lint-rtl:
	verilator --lint-only -Wall -sv --top-module hakea_seq_cosim $(SEQUENCER_RTL)

# PYTHON
# Benches and tests run the venv's python3, which PATH above puts first.
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# The sequencer's Icarus benches run in signoff, as its sequencer and sequencer_reset benches.
test-rtl: lint-rtl $(COSIM_LIB) $(VENV)/.done
	mkdir -p $(RTL_DIR)
	python3 -m unittest discover -s tests
	rm -f $(RTL_DIR)/cosim_smoke.vcd
	ngspice -b tests/cosim_smoke.sp > $(RTL_DIR)/cosim_smoke.log 2>&1 \
		|| { cat $(RTL_DIR)/cosim_smoke.log; exit 1; }
	PYTHONPATH=$(CURDIR) python3 tests/cosim_smoke_check.py tests/cosim_smoke.sp $(RTL_DIR)/cosim_smoke.vcd
	python3 -m meas.sdo $(RTL_DIR)/cosim_smoke.vcd

# SIGN-OFF AND TESTS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
comma := ,
space := $(subst ,, )
CROSSINGS := ss_1v9_20c,ff_1v7_50c,ss_rc_low,ff_rc_high,sf_1v7_50c,fs_1v7_50c,sf_1v9_20c,fs_1v9_20c,ss_1v7_50c_rc_high
SKEWED := sf_1v7_50c,fs_1v7_50c,sf_1v9_20c,fs_1v9_20c,ss_1v7_50c_rc_high
CROSSING_BENCHES := noise stability artefact gain carrier startup

.PHONY: build venv test chain selftest-corners supply-transient crossings startup-corners ring-jitter \
	lna-band-corners testmode-mismatch op-check

build: $(COSIM_LIB) $(VENV)/.done layout

# signoff takes every core by default. nproc would print 1 here, since it obeys OMP_NUM_THREADS.
test: test-rtl layout
	for config in $(CONFIGS); do \
		signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

# MAIN JOB
chain: build
	signoff sim signoff/hakea.toml chain --corner tt

# RECORDED RUNS
# Too long for CI. Each writes its result to runs/, failures too. SIM_CORES=-jN holds the
# crossing, band and test-mode runs to N cores on a shared machine. signoff takes every core by default.
SIM_CORES ?=
selftest-corners: build
	mkdir -p runs
	{ signoff sim signoff/hakea.toml selftest --corner $(subst $(space),$(comma),$(CORNERS)) 2>&1 \
		|| echo "selftest exited with $$?"; } | tee runs/selftest_corners.txt

supply-transient: build
	mkdir -p runs
	{ signoff sim signoff/hakea.toml supply_transient --corner tt 2>&1 || echo "supply_transient exited with $$?"; \
	  signoff sim signoff/hakea.toml supply --corner tt 2>&1 || echo "supply exited with $$?"; } | tee runs/supply_transient.txt

# Each block's shortest bench once at every crossing, then the gain bench with ten mismatch
# samples at the skewed process corners and at ss with res and cap high and 50 C.
crossings: build
	mkdir -p runs
	{ signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 $(SIM_CORES) 2>&1 \
		|| echo "crossings exited with $$?"; \
	  signoff sim runs/crossings.toml gain --corner $(SKEWED) --samples 10 $(SIM_CORES) 2>&1 \
		|| echo "crossings gain with mismatch exited with $$?"; } | tee runs/crossings.txt

# The high-pass corner over thirty mismatch samples where CI does not run them.
lna-band-corners: build
	mkdir -p runs
	{ signoff sim runs/crossings.toml lna_band --corner ss_cold,ff_hot,sf_1v7_50c --samples 30 $(SIM_CORES) 2>&1 \
		|| echo "lna_band exited with $$?"; } | tee runs/lna_band_corners.txt

# Thirty parts through the tester at typical, each with its own mismatch.
testmode-mismatch: build
	mkdir -p runs
	{ signoff sim signoff/hakea.toml testmode --corner tt --samples 30 $(SIM_CORES) 2>&1 \
		|| echo "testmode exited with $$?"; } | tee runs/testmode_mismatch.txt

# The slow-ramp start-up row runs at tt in CI, because one run takes over half of its wall time.
# The late-IBIAS row would add its own 10 ms ramp, so ibias_on is held at 0 and samples are off.
startup-corners: build
	mkdir -p runs
	{ signoff sim signoff/hakea.toml startup --corner ss_cold,ff_hot --at tramp=10m --at ibias_on=0 --samples 0 2>&1 \
		|| echo "startup exited with $$?"; } | tee runs/startup_slow_corners.txt

# The jitter deck sizes its sources from the schematic's device names, so it runs on the schematic.
ring-jitter: build
	mkdir -p runs
	{ signoff sim signoff/hakea.toml ring_jitter --corner tt --schematic 2>&1 || echo "ring_jitter exited with $$?"; } | tee runs/ring_jitter.txt

# Operating points of the chain fixture with both electrodes driven, thirty mismatch samples at
# each corner. The record keeps one section for each commit it ran on, and the target fails once
# the record is written if any sample fell back to a transient operating point.
OP_CHECK_RUN := $(BUILD)/signoff/op-check
OP_CHECK_CORES ?= 3

op-check: build
	mkdir -p runs
	{ signoff sim runs/op_check.toml op_check --corner $(subst $(space),$(comma),$(CORNERS)) -j $(OP_CHECK_CORES) \
		--out $(OP_CHECK_RUN) 2>&1 || echo "op_check exited with $$?"; } | tee $(BUILD)/op_check.log
	python3 -m meas.opcheck $(OP_CHECK_RUN) --record runs/op_check.txt \
		--label "$$(git log -1 --format='%h (%s)')$$(git diff --quiet HEAD -- benches cells meas model runs/op_check.toml signoff || echo ', with local changes')"

# MODEL PARAMETERS
# The model bench at tt leaves the parameter file that python3 -m model takes with --params.
MODEL_PARAMS := $(BUILD)/model/params_tt.json

.PHONY: model-params

model-params: build
	rm -f $(MODEL_PARAMS)
	signoff sim signoff/hakea.toml model --corner tt --out $(BUILD)/signoff/model-params
	mkdir -p $(dir $(MODEL_PARAMS))
	cp $(BUILD)/signoff/model-params/spec/model/tt/model_params.json $(MODEL_PARAMS)
	@echo "model parameters: $(MODEL_PARAMS)"

# LAYOUT
# Each cell's script writes its GDS; Magic's own views stay in the cell's build folder.
# Magic's antenna check then runs on the drawn cell, because signoff runs no antenna rules. It
# reads Magic's views rather than the GDS, which Magic reads back as single cuts and checks about
# 50 times slower. Both give the same violations. A cell that fails loses its GDS, so a second
# make cannot pass it.
LAYOUT_CELLS := hakea_vco hakea_gm
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# Pictures for doc/, rendered from the GDS by KLayout's Python module. The group boxes come from
# groups.txt, which each cell's script writes beside its GDS.
layout-png: $(patsubst %,doc/%_layout.png,$(LAYOUT_CELLS))

doc/%_layout.png: $(BUILD)/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $(BUILD)/layout/$*/groups.txt $@

layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))

# A static pattern, so that a missing script stops make rather than leaving an old GDS standing
$(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS)): $(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/antenna.tcl
	rm -rf $(BUILD)/layout/$* $@
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< > magic.log 2>&1 || { cat magic.log; exit 1; }
	@! grep -A3 '^Error' $(BUILD)/layout/$*/magic.log || { rm -f $@; echo "FAIL: $< stopped"; exit 1; }
	@test -f $@ || { tail -n 30 $(BUILD)/layout/$*/magic.log; echo "FAIL: no $@"; exit 1; }

	cd $(BUILD)/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/antenna.tcl > antenna.log 2>&1 || { cat antenna.log; rm -f $(CURDIR)/$@; exit 1; }
	@grep -q '^Running antenna checks\.' $(BUILD)/layout/$*/antenna.log \
		&& grep -q '^antennacheck finished\.' $(BUILD)/layout/$*/antenna.log \
		&& grep -q '^antenna feedback areas: [0-9]' $(BUILD)/layout/$*/antenna.log \
		|| { tail -n 30 $(BUILD)/layout/$*/antenna.log; rm -f $@; echo "FAIL: antenna check of $* did not finish"; exit 1; }
	@! grep -B1 -A4 'Antenna violation' $(BUILD)/layout/$*/antenna.log \
		|| { rm -f $@; echo "FAIL: antenna violations in $*, see $(BUILD)/layout/$*/antenna.log"; exit 1; }
	@grep -q '^antenna feedback areas: 0$$' $(BUILD)/layout/$*/antenna.log \
		|| { grep '^antenna feedback' $(BUILD)/layout/$*/antenna.log; rm -f $@; echo "FAIL: antenna errors marked in $*"; exit 1; }

# DATASHEET
# The curves need matplotlib, which only the datasheet uses, so it lives in a venv of its own.
# The results tables (the datasheet's and the README's) are written from the last signoff run of each
# configuration: its values, its verdicts, and the logs of a failed row's samples.
DOC_VENV := $(BUILD)/venv-doc
DATASHEET_RUN := $(BUILD)/signoff/datasheet
RESULTS_RUN ?= make test in this checkout

.PHONY: datasheet-plots datasheet-results

$(DOC_VENV)/.done: doc/requirements.txt
	python3 -m venv $(DOC_VENV)
	$(DOC_VENV)/bin/pip install -q -r doc/requirements.txt
	touch $@

datasheet-plots: build $(DOC_VENV)/.done
	signoff sim signoff/hakea.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --out $(DATASHEET_RUN)
	signoff sim signoff/hakea.toml noise --corner tt --out $(DATASHEET_RUN)-noise
	$(DOC_VENV)/bin/python doc/plots.py $(foreach corner,$(CORNERS),$(corner)=$(DATASHEET_RUN)/spec/model/$(corner)/model_params.json) \
		--electrode $(DATASHEET_RUN)-noise/spec/noise/tt/electrode.txt --out doc

RESULTS_PAIRS = $(foreach config,$(CONFIGS),$(config)=$(BUILD)/signoff/$(basename $(notdir $(config))))

datasheet-results:
	python3 doc/results.py "$(RESULTS_RUN)" $(RESULTS_PAIRS) --out doc/results.rst
	python3 doc/results.py "$(RESULTS_RUN)" $(RESULTS_PAIRS) --markdown --readme --out README.md
