# Urtide: eight-phase 400 to 600 MHz receive-clock PLL on SG13G2.
# `make help` lists the targets. Everything generated goes under build/.

SHELL      := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
# Every target but help needs the kit (make alone runs help)
ifndef PDK_ROOT
ifneq ($(filter-out help,$(or $(MAKECMDGOALS),help)),)
$(error PDK_ROOT is not set: the kit ihp-sg13g2 is found through it)
endif
endif
export PDK_ROOT
export PDK := ihp-sg13g2
# One thread a process: numpy's OpenBLAS otherwise starts a thread a core in every bench
# script, and its import alone then costs about three times as much. Not OMP_NUM_THREADS: nproc honours it, and the JOBS_ counts below count the cores with
# nproc.
export OPENBLAS_NUM_THREADS := 1
# The Python of every recipe and bench: a virtual environment of the project's own in
# build/venv (make builds it first: the packages of requirements.txt that the machine's
# python3 lacks, and the package urtide editable from this checkout, nothing fetched for
# it), first on PATH, so that signoff starts the benches' python3 from it too. A fresh
# clone needs no step before `make loop` or `make test`; .ci/run goes the same way.
BUILD      := build
VENV       := $(BUILD)/venv
PY_READY   := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON     := $(CURDIR)/$(VENV)/bin/python3
CORNER     ?= tt
N          ?= 12
MC_SAMPLES ?= 100
SHARE_SAMPLES ?= 20
SHARE_JOBS ?= 4
# Every corner with committed model parameters, and the configuration of each: urtide.spec
# (CORNERS, config_of), read only when a recipe uses them
CORNERS    ?= $(shell $(PYTHON) -c 'from urtide.spec import CORNERS; print(*CORNERS)')
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# make signoff runs the configurations side by side, each signoff run with its own number of
# runs at once (-j): the models configuration signoff/urtide.toml the cores and four more, so
# that its first twelve runs start together, the three corners of the loop (its longest
# runs: signoff queues a configuration's runs in the order of its rows, and the loop's
# corners come 7th, 11th and 12th) among them; the crossings (signoff/pvt.toml) half the
# cores; the drawn blocks' configurations, short, one or two. No configuration waits at a
# lower priority for the cores that the others leave.
NPROC      := $(shell nproc)
JOBS_urtide := $(shell echo $$(( $(NPROC) + 4 )))
JOBS_pvt   := $(shell echo $$(( ($(NPROC) + 1) / 2 )))
JOBS_ring  := 2
JOBS_pfd   := 1
# make relock: its three corners at once (each run holds two ngspice at a time)
RELOCK_JOBS ?= 3
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))
XSCHEM     := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
RTL        := $(wildcard rtl/*.sv)
BLOCK_BENCHES := ring_bands cp_match pfd_reset pfd_cp_offset divider_range bias_op phase_buf_drive
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
# GNU time: user, system and elapsed seconds of a command and its children, for the usage table
TIMED      := /usr/bin/time -f '%U %S %e'
# One stamped, timed signoff run of configuration $(1) with the runs at once of its JOBS_
# entry (jobs_of), in the background: its output to BUILD/usage/NAME.out, its exit status to
# BUILD/usage/NAME.rc
name_of = $(basename $(notdir $(1)))
jobs_of = $(or $(JOBS_$(call name_of,$(1))),$(NPROC))
SIGNOFF_ONE = ( rc=0; $(PYTHON) -m urtide.stamp begin $(1) --run $(BUILD)/signoff && \
	  $(TIMED) -o $(BUILD)/usage/$(call name_of,$(1)).time signoff run -j $(call jobs_of,$(1)) $(1) \
	  || rc=$$?; \
	  $(PYTHON) -m urtide.stamp end $(1) --run $(BUILD)/signoff --exit $$rc \
	    --jobs $(call jobs_of,$(1)) || rc=$$?; \
	  echo $$rc > $(BUILD)/usage/$(call name_of,$(1)).rc ) \
	  > $(BUILD)/usage/$(call name_of,$(1)).out 2>&1 &

.PHONY: spacing-mc spacing-shares venv usage help netlist ring-netlist pfd-netlist layout lef pfd-layout layout-png rtl model model-params model-plot budget noise-plot logic flow blocks start supply loop wake relock ring test pytest signoff pending plots datasheet clean

help: ## list the targets (needs no PDK_ROOT)
	@echo 'Urtide: make TARGET [CORNER=tt|ss|ff] [N=8..12]; every target but help needs PDK_ROOT.'
	@echo 'make test is the whole sign-off: the own tests (pytest), signoff run on every'
	@echo 'configuration of signoff/ (all of its checks and rows), then the open items.'
	@echo
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F '\t' \
	  '{ n = split($$2, w, " "); line = sprintf("  %-13s", $$1); len = length(line); \
	     for (i = 1; i <= n; i++) { \
	       if (len + 1 + length(w[i]) > 99) { print line; line = sprintf("%15s", ""); len = 15 } \
	       line = line " " w[i]; len += 1 + length(w[i]) } \
	     print line }'

venv: $(PY_READY) ## the project's Python in build/venv (every target that runs Python builds it first)

$(PY_READY): requirements.txt pyproject.toml urtide/_build.py
	@command -v python3 >/dev/null || { echo "python3 is not on PATH"; exit 1; }
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check --no-index --no-deps -e .
	$(VENV)/bin/python3 -c 'import urtide, numpy' && touch $@

netlist: $(NETLISTS) $(BUILD)/ring/ring.spice $(BUILD)/pfd/pfd.spice ## netlist every xschem leaf cell into build/cells/, the ring cell and the drawn PFD's schematic

$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/cells --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

ring-netlist: $(BUILD)/ring/ring.spice ## the ring cell (ring_stage, band_bank, spice/ring.spice) as one schematic file for signoff/ring.toml

$(BUILD)/ring/ring.spice: $(BUILD)/cells/ring_stage.spice $(BUILD)/cells/band_bank.spice spice/ring.spice
	@mkdir -p $(BUILD)/ring
	{ echo "* ring: the ring with its band switches as one cell (built by make ring-netlist from"; \
	  echo "* build/cells/ring_stage.spice, build/cells/band_bank.spice and spice/ring.spice)"; \
	  cat $^; } > $@.tmp
	@for s in ring_stage band_bank ring; do \
	  grep -q "^\.subckt $$s " $@.tmp || { echo "$@ has no .subckt $$s"; rm -f $@.tmp; exit 1; }; \
	done
	mv $@.tmp $@

pfd-netlist: $(BUILD)/pfd/pfd.spice ## the drawn PFD's schematic for signoff/pfd.toml and signoff/urtide.toml: build/cells/pfd.spice without its wire-load estimates, which the extraction replaces

$(BUILD)/pfd/pfd.spice: $(BUILD)/cells/pfd.spice
	@mkdir -p $(BUILD)/pfd
	@grep -q '^CW[0-9]* .*cap_cpara' $< || { echo "$< has no wire-load estimate (CW* of C*cap_cpara) to drop"; exit 1; }
	{ echo "* pfd as drawn (built by make pfd-netlist from build/cells/pfd.spice): the schematic"; \
	  echo "* without its wire-load estimates (CW*), which the drawn block's extraction replaces"; \
	  grep -v '^CW[0-9]* .*cap_cpara' $<; } > $@.tmp
	@! grep -qi '^c' $@.tmp || { echo "$@ still holds a capacitor"; rm -f $@.tmp; exit 1; }
	@grep -q '^\.subckt pfd ' $@.tmp || { echo "$@ has no .subckt pfd"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

layout: $(BUILD)/layout/ring.gds ## draw the ring with its band switches (layout/ring.tcl in Magic) into build/layout/ring.gds

$(BUILD)/layout/ring.gds: layout/ring.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	@echo "== layout: drawing the ring (layout/ring.tcl in Magic; its output in $(BUILD)/layout/ring.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > $(BUILD)/layout/ring.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/ring.log; echo "Magic failed on layout/ring.tcl: $(BUILD)/layout/ring.log"; exit 1; }
	@test -s $@ || { echo "layout/ring.tcl wrote no $@"; exit 1; }

lef: $(BUILD)/lef/ring.lef ## the LEF abstract of the drawn ring (layout/ring_lef.tcl in Magic) into build/lef/ring.lef; copy it to lef/ring.lef when it changes

$(BUILD)/lef/ring.lef: $(BUILD)/layout/ring.gds layout/ring_lef.tcl
	@mkdir -p $(BUILD)/lef
	rm -f $@ $@.tmp
	@echo "== lef: the ring's LEF abstract (layout/ring_lef.tcl in Magic; its output in $(BUILD)/lef/ring.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_lef.tcl < /dev/null > $(BUILD)/lef/ring.log 2>&1 \
	  || { tail -20 $(BUILD)/lef/ring.log; echo "Magic failed on layout/ring_lef.tcl: $(BUILD)/lef/ring.log"; exit 1; }
	@test -s $@ || { echo "layout/ring_lef.tcl wrote no $@"; exit 1; }
	@for p in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd vss; do \
	  grep -q "^  PIN $$p$$" $@ || { echo "$@ has no PIN $$p"; rm -f $@; exit 1; }; \
	done
	{ echo "# ring.lef: the LEF abstract of Urtide's drawn ring, generated by make lef (layout/ring_lef.tcl"; \
	  echo "# in Magic, from build/layout/ring.gds of layout/ring.tcl); do not edit by hand."; \
	  cat $@; } > $@.tmp
	mv $@.tmp $@

pfd-layout: $(BUILD)/layout/pfd.gds ## draw the PFD from the kit's standard cells (layout/pfd.tcl in Magic) into build/layout/pfd.gds

$(BUILD)/layout/pfd.gds: layout/pfd.tcl layout/ring.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	@echo "== pfd-layout: drawing the PFD (layout/pfd.tcl in Magic; its output in $(BUILD)/layout/pfd.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/pfd.tcl < /dev/null > $(BUILD)/layout/pfd.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/pfd.log; echo "Magic failed on layout/pfd.tcl: $(BUILD)/layout/pfd.log"; exit 1; }
	@test -s $@ || { echo "layout/pfd.tcl wrote no $@"; exit 1; }

layout-png: $(BUILD)/layout/ring.gds $(BUILD)/layout/pfd.gds ## the layout plots docs/layout.png (the ring) and docs/layout_pfd.png (the PFD) from build/layout/ (KLayout's Python module)
	$(KLAYOUT_PY) layout/plot_layout.py $(BUILD)/layout/ring.gds docs/layout.png
	$(KLAYOUT_PY) layout/plot_layout.py $(BUILD)/layout/pfd.gds docs/layout_pfd.png 600

rtl: $(BUILD)/rtl/pll_ctrl_cosim.vvp ## lint the control logic (Verilator -Wall), check it for latches (Yosys), compile it for d_cosim (Icarus)

$(BUILD)/rtl/pll_ctrl_cosim.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	verilator --lint-only -Wall rtl/pll_ctrl.sv
	yosys -q -l $(BUILD)/rtl/yosys.log -p 'read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl; select -assert-none t:$$dlatch* t:$$_DLATCH*'
	iverilog -g2012 -o $@ $(RTL)

logic: $(PY_READY) ## the logic bench: pll_ctrl around the loop model at every corner, and its Icarus reset test (signoff sim)
	signoff sim signoff/urtide.toml logic

flow: $(PY_READY) ## the logic through the kit's stock OpenROAD flow (flow/run.py): synthesis to the routed design in build/flow/, worst slack at slow and fast, routing violations
	$(PYTHON) flow/run.py

blocks: $(PY_READY) netlist layout pfd-layout ## run the ring, pump, PFD, divider, bias and buffer benches at CORNER
	@for b in $(BLOCK_BENCHES); do \
	  echo "== $$b ($(CORNER))"; \
	  signoff sim signoff/urtide.toml $$b --corner $(CORNER) || exit 1; \
	done

ring: $(PY_READY) netlist layout ## the band tuning curves at CORNER (bench ring_bands)
	signoff sim signoff/urtide.toml ring_bands --corner $(CORNER)

spacing-mc: $(PY_READY) netlist layout ## bench ring_phases at tt over MC_SAMPLES (100) fixed-seed mismatch samples, seeds 1 to MC_SAMPLES (not in CI): the spread's summary (benches/spacing_mc.py)
	@# signoff sim exits non-zero when a row is missed at a sample (the project's own 8 ps
	@# target is a figure of the distribution here); a sample without figures fails the summary.
	signoff sim signoff/urtide.toml ring_phases --corner tt --samples $(MC_SAMPLES) \
	  --out $(BUILD)/signoff/spacing-mc || echo "== signoff sim exited $$? (a missed row; the summary judges the run)"
	$(PYTHON) benches/spacing_mc.py $(BUILD)/signoff/spacing-mc/spec/ring_phases

spacing-shares: $(PY_READY) ## the phase buffers' and the ring's shares of the spread: the first SHARE_SAMPLES (20) samples of make spacing-mc's run again, each with mismatch on one part alone, the same seeds, SHARE_JOBS at a time (benches/spacing_shares.py)
	$(PYTHON) benches/spacing_shares.py $(BUILD)/signoff/spacing-mc/spec/ring_phases \
	  $(BUILD)/spacing-shares $(SHARE_SAMPLES) $(SHARE_JOBS)

start: $(PY_READY) netlist layout ## the oscillator path's start at CORNER (bench ring_start): supply ramps, a dip, the start kicker
	signoff sim $$($(PYTHON) -c "from urtide.spec import config_of; print(config_of('$(CORNER)'))") ring_start --corner $(CORNER)

supply: $(PY_READY) netlist layout ## the ring's supply pushing at CORNER in both modes (bench supply_push with URTIDE_PUSH_TONES=full): DC and at 1 and 10 MHz, the time-interval error of a 5 mV tone
	URTIDE_PUSH_TONES=full signoff sim $$($(PYTHON) -c "from urtide.spec import config_of; print(config_of('$(CORNER)'))") supply_push --corner $(CORNER)

loop: $(PY_READY) netlist layout pfd-layout rtl ## the whole transistor loop at CORNER and N: lock, static phase error, spur, power
	@# signoff shows a bench's output only at its end: the bench appends a line as each
	@# stage starts to build/loop.progress (urtide.bench.stage), shown here as it comes
	@mkdir -p build && : > build/loop.progress
	@# (the recipe runs under bash -e: the status is kept with ||, so the tail always stops)
	@tail -n +1 -f build/loop.progress & tailpid=$$!; rc=0; \
	  URTIDE_PROGRESS=$(CURDIR)/build/loop.progress \
	    signoff sim signoff/urtide.toml loop --corner $(CORNER) --at ndiv=$(N) || rc=$$?; \
	  sleep 1; kill $$tailpid; exit $$rc

wake: $(PY_READY) netlist layout pfd-layout rtl ## the whole transistor loop's wake from the logic's standby at CORNER and N (the filter at vhold, the reference running; 3.5 us after en_cp rises) against the loop model's wake from the same state, edge by edge (bench wake; not in CI)
	@# the crossings' configuration for ss_cold and ff_hot, signoff/urtide.toml for the others
	@# (urtide.spec.config_of); progress lines as make loop shows them
	@mkdir -p build && : > build/wake.progress
	@cfg=$$($(PYTHON) -c "from urtide.spec import config_of; print(config_of('$(CORNER)'))") || exit 1; \
	  tail -n +1 -f build/wake.progress & tailpid=$$!; rc=0; \
	  URTIDE_PROGRESS=$(CURDIR)/build/wake.progress \
	    signoff sim $$cfg wake --corner $(CORNER) --at ndiv=$(N) || rc=$$?; \
	  sleep 1; kill $$tailpid; exit $$rc

relock: $(PY_READY) netlist layout pfd-layout rtl ## the transistor loop's relock from standby at tt, ss and ss_cold, judged by signoff (longrun/wake.toml: bench wake, row relock_transistor; not in CI, about 45 CPU-minutes a corner)
	signoff run -j $(RELOCK_JOBS) longrun/wake.toml

model: $(PY_READY) netlist layout pfd-layout ## the loop model at CORNER: block runs, parameter drift, bandwidth, peaking, relock (bench model)
	signoff sim signoff/urtide.toml model --corner $(CORNER)

model-params: $(PY_READY) netlist layout pfd-layout ## regenerate the committed model parameters model/params/{tt,ss,ff,ss_cold,ff_hot}.txt from bench model's block runs (CORNERS to choose some)
	@# signoff sim exits non-zero when a row is missed (the drift from the old set is one);
	@# the set is installed only if the bench wrote it (signoff empties the run folder first).
	@# each corner with its configuration (urtide.spec.config_of).
	@for c in $(CORNERS); do \
	  cfg=$$($(PYTHON) -c "from urtide.spec import config_of; print(config_of('$$c'))") || exit 1; \
	  echo "== model ($$c, $$cfg)"; \
	  signoff sim $$cfg model --corner $$c --out $(BUILD)/signoff/model-params.$$c \
	    || echo "== signoff sim exited $$? at $$c"; \
	  $(PYTHON) model/gen_params.py --corner $$c \
	    --install $(BUILD)/signoff/model-params.$$c/spec/model/$$c/params_$$c.txt || exit 1; \
	done

model-plot: $(PY_READY) ## the closed-loop response over N at tt from the committed parameters (docs/closed_loop_tt.png)
	$(PYTHON) benches/plot_model.py

budget: $(PY_READY) netlist layout pfd-layout ## the noise budget at CORNER (bench budget): rj_ps (an estimate), each source's share, the ring's FoM and L at 1 MHz; keeps its table in build/noise/
	signoff sim signoff/urtide.toml budget --corner $(CORNER)
	@mkdir -p $(BUILD)/noise
	cp $(BUILD)/signoff/urtide.sim.budget/spec/budget/$(CORNER)/phase_noise_$(CORNER).txt $(BUILD)/noise/

noise-plot: $(PY_READY) ## the phase noise by source at tt and at the worst corner (docs/phase_noise_*.png) from the tables of make budget at tt, ss and ff
	$(PYTHON) benches/plot_noise.py $(BUILD)/noise

pytest: $(PY_READY) ## the project's own tests (measurement code, logic); GNU time records their run time in build/usage/pytest.time
	@mkdir -p $(BUILD)/usage
	$(TIMED) -o $(BUILD)/usage/pytest.time $(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(PY_READY) netlist ring-netlist pfd-netlist layout lef pfd-layout rtl ## signoff run on every configuration in signoff/ (whole), side by side
	@# each run is stamped (build/signoff/NAME/run.txt: commit, clean or dirty, dates, command,
	@# exit status, hashes of its report) for make datasheet, which refuses a run without one;
	@# GNU time writes each run's CPU and wall time to build/usage/NAME.time (urtide/usage.py).
	@# The configurations run side by side (JOBS_ above), each one's output printed when all
	@# have ended; the first that failed sets the exit status.
	@mkdir -p $(BUILD)/usage
	@rm -f $(foreach c,$(CONFIGS),$(BUILD)/usage/$(call name_of,$(c)).rc)
	@$(foreach c,$(CONFIGS),$(call SIGNOFF_ONE,$(c))) wait; \
	status=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat $(BUILD)/usage/$$n.out; \
	  rc=$$(cat $(BUILD)/usage/$$n.rc 2>/dev/null || echo 1); \
	  [ "$$rc" -eq 0 ] || { echo "== signoff run $$c exited $$rc"; [ $$status -ne 0 ] || status=$$rc; }; \
	done; \
	exit $$status

usage: $(PY_READY) ## the usage table of the last make test: each bench run's processor and elapsed time against its time-out, each signoff run's and pytest's (urtide/usage.py)
	$(PYTHON) urtide/usage.py table $(BUILD)

pending: ## print the open items (signoff/pending)
	@echo "== signoff/pending: open items"; cat signoff/pending

test: pytest signoff pending ## the whole sign-off (the test command): the own tests, signoff run on every configuration, the open items

plots: $(PY_READY) netlist layout pfd-layout ## the PNG plots of docs/ (tuning curves, lock transient) at tt
	$(PYTHON) benches/plot_docs.py

datasheet: $(PY_READY) ## docs/datasheet.md and the README's results block from the stamped sign-off run in RUN (default build/signoff; ALLOW_DIRTY=1 accepts a run of a dirty tree and says so)
	$(PYTHON) docs/datasheet.py --run $(or $(RUN),$(BUILD)/signoff) $(if $(ALLOW_DIRTY),--allow-dirty)

clean: ## remove build/
	rm -rf $(BUILD)
