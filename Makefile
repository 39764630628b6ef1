# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and benches of pocmix
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/pocmix.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all test layout extract signoff check chain bench block crossed converge iip3 noise-check noise-cases ctrl ctrl-flow plots clean FORCE

all: check

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# the drawn core on its own, then the whole chain on its extraction
signoff: extract
	signoff run signoff/hr_core.toml
	signoff run $(CONFIG)

check: test signoff

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3

# hr_core from the kit's PCells, written to build/gds/hr_core.gds
layout:
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/hr_core.py

# Magic's extraction of the core, and the netlist that the chain benches
# simulate: the same with each device's fingers merged into one instance,
# which halves the time of a chain transient
extract: layout
	signoff extract signoff/hr_core.toml hr_core
	mkdir -p build/merged
	$(PYTHON) -m pocmix.fingers build/extracted/hr_core.spice > build/merged/hr_core.spice

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

# whole chain at one corner, printing gain and harmonic rejection
chain: extract
	signoff sim $(CONFIG) gain hr --corner $(CORNER) --samples 0

# any bench of the configuration: make bench BENCH=loop CORNER=ss_cold
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# a block testbench by hand at tt: make block DECK=lna_block
block:
	mkdir -p build/block/$(DECK)
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/benches ngspice -b $(DECK).sp > ../build/block/$(DECK)/run.log
	grep -E '^[a-z_0-9]+ += ' build/block/$(DECK)/run.log

# block benches at the crossed corners, outside the sign-off run
crossed:
	benches/crossed.sh 4

# hr at tt, as the sign-off run sets it and with gear at reltol 1e-4 and half
# the step, outside the sign-off run
converge: extract
	signoff sim $(CONFIG) hr --corner tt --at flo=300e6 --samples 0 --out build/converge/loose
	signoff sim $(CONFIG) hr --corner tt --at flo=300e6 --at converge=1 --samples 0 --out build/converge/tight
	$(PYTHON) -m pocmix.converge build/converge/loose build/converge/tight | tee build/converge/report.txt; exit $${PIPESTATUS[0]}

# benches/iip3.sp at tt and 0.3 GHz LO on the extracted core, outside the
# sign-off run: tones of -40, -25 and -46 dBm, then the intercepts and the
# slope of the products. The deck runs on copies of the cells, with hr_core
# replaced by its merged extraction, because its includes name the schematics.
IIP3_DIR := build/iip3

iip3: extract
	rm -rf $(IIP3_DIR)
	mkdir -p $(IIP3_DIR)/benches $(IIP3_DIR)/cells
	cp cells/*.spice $(IIP3_DIR)/cells/
	cp build/merged/hr_core.spice $(IIP3_DIR)/cells/hr_core.spice
	cp benches/iip3.sp benches/chain.spice benches/corner_tt.spice benches/.spiceinit $(IIP3_DIR)/benches/
	cd $(IIP3_DIR)/benches && SPICE_USERINIT_DIR=$(CURDIR)/benches ngspice -b iip3.sp > run.log 2>&1
	SIGNOFF_DIR=$(IIP3_DIR)/benches SIGNOFF_FLO=300e6 $(PYTHON) -m pocmix.post iip3 | tee $(IIP3_DIR)/figures.txt; exit $${PIPESTATUS[0]}

# ---------------------------------------------------------------------------
# pocmix_ctrl
# ---------------------------------------------------------------------------

# self-checking testbench in Icarus, run in build/ctrl
ctrl:
	$(PYTHON) -m pocmix.ctrl_bench

# the kit's stock OpenROAD flow in build/ctrl_flow/flow, then slack and
# route violations
ctrl-flow:
	$(PYTHON) -m pocmix.ctrl_flow

# ---------------------------------------------------------------------------
# Noise estimate against seeded-noise transients, tt and 0.3 GHz LO
# ---------------------------------------------------------------------------

# One transient a case, one ngspice thread each. A 1.5 us record costs about an
# hour of one core; NOISE_RECORD=0.2e-6 gives a short development run, which
# the report never passes.
NOISE_CASES  := tone source slice_a slice_b slice_c vcm
NOISE_RECORD ?= 1.5e-6
NOISE_JOBS   ?= 6
NOISE_DIR    := build/noise-check

noise-check:
	$(MAKE) -j$(NOISE_JOBS) noise-cases
	$(PYTHON) -m pocmix.noise_check report $(NOISE_DIR) | tee $(NOISE_DIR)/report.txt; exit $${PIPESTATUS[0]}

noise-cases: $(NOISE_CASES:%=$(NOISE_DIR)/%/record.txt)

# A case reruns only when its parameters, the deck or a cell change.
$(NOISE_DIR)/%/case.spice: FORCE
	mkdir -p $(@D)
	$(PYTHON) -m pocmix.noise_check case $* $(NOISE_RECORD) > $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

$(NOISE_DIR)/%/record.txt: $(NOISE_DIR)/%/case.spice benches/noise_check.sp benches/corner_tt.spice cells/*.spice
	rm -f $@ $(@D)/held.txt $(@D)/run.log
	cd $(@D) && SPICE_USERINIT_DIR=$(CURDIR)/benches ngspice -b $(CURDIR)/benches/noise_check.sp > run.log 2>&1
	@test -s $@ || { echo "$* wrote no record, see $(@D)/run.log" >&2; exit 1; }

FORCE:

.PRECIOUS: $(NOISE_DIR)/%/case.spice

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

# PNG files under doc/ from the sign-off run folder, each captioned with
# PLOTS_RUN, for example make plots PLOTS_RUN="signoff run, commit 9a9ff7d"
plots:
	$(PYTHON) doc/plots.py build/signoff/pocmix $(if $(PLOTS_RUN),--run "$(PLOTS_RUN)")

clean:
	rm -rf build
