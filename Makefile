# Recava: build every view and run the whole circuit at typical.
#   make                  the drawn core (layout/core.tcl: build/layout/, build/recava_wells.spice), netlists of the
#                         xschem leaves into build/, then every bench at tt (results table)
#   make layout           the drawn core and its wells' junctions only
#   make test             pytest, then `signoff run` on each configuration in signoff/
#   make sim BENCH=x CORNER=tt [AT=fast=1]   one bench at one corner
#   make review           the design-review runs (gmin, tau, edge, fast_loop's g_margin) at every corner;
#                         currents and vccaps (review C4, C5) at tt on the schematic core
#   make schematics       type out the core's regular unit array again (cells/recava_core_gen.py); the other leaves are drawn
#   make crossings        each block's shortest bench at the crossings (outside CI; recorded in docs/review.md)
#   make burst            design review D2: 300 sampling kicks at ss (minutes; outside `all`, `test` and CI;
#                         figures in build/burst.txt, recorded in docs/review.md)
#   make load             design review D4 and E5: vref's DC load range each way, both modes, tt / ss / ff at 0 and
#                         70 C, the pin table's limits, and kick and buffer_loop re-run at ss at that load (minutes;
#                         outside `all`, `test` and CI; figures in build/load.txt)
#   make codestep         design review G1: trim writes in slow mode (01111 <-> 10000, 00000 <-> 11111), ss at 0 C,
#                         tt and ff at 27 C (minutes; outside `all`, `test` and CI; figures in build/codestep.txt;
#                         the wait per write of recava/trim.py and the datasheet's Production trim)
#   make plots            the README's plots from the last `signoff run` (docs/plots.py)
#   make model-card       bench model at tt, then its card written to model/recava_tt.card and set as the defaults of
#                         model/recava.va, which must equal it (design review D5; tests/test_model_card.py)
#   make model-records    bench model at tt, ss and ff, then the records made with the fitted model: the trim law
#                         (all 32 codes over temperature) and the trimmed curves (docs/model-records.md)
#   make datasheet-runs   the datasheet's runs, one `signoff sim` a bench (minutes; outside `all`, `test` and CI)
#   make datasheet-plots  the datasheet's plots docs/ds_*.png from those runs and model-records (docs/datasheet_plots.py)
SHELL := /bin/bash
CELLS := recava_core recava_bias recava_ota recava_buf
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt
# every bench that a row names; with no --at, `signoff sim` runs each row under its own conditions (iq_slow at
# fast = 0, iq_fast at fast = 1, startup at 0 C), so a row is judged only where it applies (review of the first
# cut, C9: `--at fast=1` judged iq_slow against the fast-mode current)
TT_RUNS := trim supply kick buffer_loop fast_loop psrr startup system model

.PHONY: all layout netlists typical test pytest signoff sim review crossings burst load codestep schematics plots model-records \
	clean model-card datasheet-runs datasheet-plots

all: netlists typical

# Python packages that the benches' posts, the model's fit and the tests import (requirements.txt), installed before
# anything imports them, so that `make` on a fresh machine does its own set-up (design review G9); the stamp is
# remade when requirements.txt changes
PIP_STAMP := build/.requirements-installed
$(PIP_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt || $(PYTHON) -m pip install -q --break-system-packages -r requirements.txt
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' || { echo "requirements.txt installed, but a package does not import"; exit 1; }
	@touch $@

netlists: $(PIP_STAMP) $(NETLISTS) build/recava_pw2dn.spice layout build/recava.osdi

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/recava_wells.spice

# the drawn core (.mag and .gds in build/layout/, never committed) and, from its wells, the junctions beside it
build/recava_wells.spice: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1 \
	  || { cat build/layout/core.log; exit 1; }
	@test -s build/layout/recava_core.mag && test -s build/layout/recava_core.gds && grep -q '^.ends recava_wells' $@ \
	  || { tail -20 build/layout/core.log; echo "layout/core.tcl wrote no layout or no recava_wells"; exit 1; }

build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" $< >build/$*.xschem.log 2>&1 \
	  || { cat build/$*.xschem.log; exit 1; }
	@test -s $@ && grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "a symbol of $< was not found"; exit 1; }

schematics:
	$(PYTHON) cells/recava_core_gen.py

# the Verilog-A model, compiled with OpenVAF (signoff/recava.toml lists it under [spice] osdi)
build/recava.osdi: model/recava.va
	@mkdir -p build
	openvaf $< -o $@ >build/openvaf.log 2>&1 || { cat build/openvaf.log; exit 1; }
	@! grep -i 'warn' build/openvaf.log || { echo "OpenVAF warned on $<"; exit 1; }

# the kit's well junction with rs = 0, read from $(PDK_ROOT) (signoff/recava.toml includes it)
build/recava_pw2dn.spice: spice/make_pw2dn.py
	@mkdir -p build
	$(PYTHON) spice/make_pw2dn.py > $@.tmp && mv $@.tmp $@

# Every bench at the typical corner, one at a time, each with its own run folder; results in build/typical.txt.
typical: netlists
	@set -o pipefail; rm -f build/typical.txt; fail=0; \
	for b in $(TT_RUNS); do \
	  echo "== $$b" | tee -a build/typical.txt; \
	  signoff sim signoff/recava.toml $$b --corner tt 2>&1 | tee -a build/typical.txt || { fail=1; echo "== $$b FAILED"; }; \
	done; \
	echo "== rows at tt (build/typical.txt)"; grep '^row ' build/typical.txt || fail=1; exit $$fail

test: pytest signoff

pytest: $(PIP_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sim: netlists
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name CORNER=tt [AT=fast=1]"; exit 2; }
	signoff sim signoff/recava.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

review: netlists
	set -o pipefail; { signoff sim signoff/recava.toml gmin tau edge fast_loop --corner tt,ss,ff && \
	  signoff sim signoff/recava.toml currents vccaps --corner tt --schematic; } 2>&1 | tee build/review.txt

# The crossings that the specification's ranges allow (signoff/crossings/crossings.toml: slow and cold, fast and hot
# at the low supply, passives against transistors), each block's shortest bench: the core's trim (tempco, out27,
# line regulation), the buffer's loop, the fast bias loop, start-up of the self-biased core and bias, the mode-edge
# charge and the kick. Rows are judged there as at the locked corners; the results go in docs/review.md.
XCORNERS := x_ss_cold,x_ff_hot_low,x_ss_rc_low,x_ff_rc_high
crossings: netlists
	set -o pipefail; signoff sim signoff/crossings/crossings.toml trim buffer_loop fast_loop startup edge kick \
	  --corner $(XCORNERS) 2>&1 | tee build/crossings.txt

# Design review D2: a sustained 100 kS/s burst (300 kicks, 3 ms) at ss, the corner whose vc recovers slowest. The
# bench reads as kick reads (recava.post burst); it has no row. SCHEMATIC=1 runs the core's schematic.
burst: netlists
	set -o pipefail; signoff sim signoff/recava.toml burst --corner ss $(if $(SCHEMATIC),--schematic) 2>&1 \
	  | tee build/burst.txt

# The typical card (design review D5): bench model at tt in its own folder, then the card from its fit, then the
# .va's defaults set to the card (tests/test_model_card.py fails while they differ).
model-card: netlists
	set -o pipefail; signoff sim signoff/recava.toml model --corner tt --out build/model-card 2>&1 | tee build/model_card_fit.txt
	$(PYTHON) -m recava.bench_model --write-card build/model-card/spec/model/tt/model_fit.json model/recava_tt.card
	$(PYTHON) -m recava.bench_model --set-defaults model/recava_tt.card model/recava.va
	$(MAKE) build/recava.osdi

# Design review D4 and E5: vref's DC load range (benches/load.sp, read by recava.post load), each way, in both modes
# at tt, ss and ff, 0 and 70 C; then the pin table's limits (the smallest current each way and mode, with the corner
# and temperature where it is; recava.post load_table); then at ss, at each temperature's own limit, each way: the
# kick (fast mode's limit) and the buffer's phase margin (each mode's own limit), through the decks' iload (positive
# drawn from vref). A figure of the part with no row; the rows that the re-runs print are not judged here. Every
# printed line goes to build/load.txt with each signoff sim's exit status; make fails when a run of the load grid
# gives no figure (the table refuses it) or a re-run's load cannot be read. LOAD_OUT=folder puts each signoff sim's
# runs in a folder of its own under it (by default build/signoff/load).
LOAD_JOBS ?= 2
# its own folders (build/signoff/load/NAME), so that its kick and buffer_loop re-runs do not replace the datasheet's
LOAD_OUT ?= build/signoff/load
LOAD_SIM = signoff sim signoff/recava.toml -j $(LOAD_JOBS)
load: netlists
	@set -o pipefail; fail=0; rm -f build/load.txt build/load_limits.txt; \
	out() { $(if $(LOAD_OUT),echo --out $(LOAD_OUT)/$$1,true); }; \
	sim() { name=$$1; shift; echo "== signoff sim $$*" | tee -a build/load.txt; \
	  $(LOAD_SIM) "$$@" $$(out $$name) 2>&1 | tee -a build/load.txt; echo "== $$name: signoff sim exit $$?" \
	  | tee -a build/load.txt; }; \
	sim load load --corner tt,ss,ff --at temp=0,70 --at fast=0,1; \
	echo "== limits (recava.post load_table)" | tee -a build/load.txt; \
	$(PYTHON) -m recava.post load_table < build/load.txt > build/load_limits.txt || fail=1; \
	tee -a build/load.txt < build/load_limits.txt; \
	for t in 0 70; do for w in source sink; do \
	  i=$$($(PYTHON) -m recava.post load_iload ss $$t 1 $$w < build/load.txt) || { fail=1; continue; }; \
	  sim kick_$${t}_$$w kick --corner ss --at temp=$$t --at iload=$$i; \
	  for m in 0 1; do \
	    i=$$($(PYTHON) -m recava.post load_iload ss $$t $$m $$w < build/load.txt) || { fail=1; continue; }; \
	    sim buffer_loop_$${t}_$${w}_$$m buffer_loop --corner ss --at temp=$$t --at fast=$$m --at iload=$$i; \
	  done; \
	done; done; \
	echo "== load: exit $$fail (build/load.txt)"; exit $$fail

# Design review G1: bench codestep (no row) at the core's slowest, ss at 0 C, and at tt and ff at 27 C, each into a
# folder of its own (build/signoff/codestep_ss_0C, build/signoff/codestep_27C)
codestep: netlists
	set -o pipefail; { signoff sim signoff/recava.toml codestep --corner ss --at temp=0 -j 1 \
	  --out build/signoff/codestep_ss_0C && \
	  signoff sim signoff/recava.toml codestep --corner tt,ff --at temp=27 -j 2 --out build/signoff/codestep_27C; } \
	  2>&1 | tee build/codestep.txt

# Records too long for CI, made with the model fitted at each corner (outside CI; docs/model-records.md)
model-records: netlists
	set -o pipefail; signoff sim signoff/recava.toml model --corner tt,ss,ff 2>&1 | tee build/model_records_fit.txt
	$(PYTHON) -m recava.model_records tt ss ff

plots: $(PIP_STAMP)
	$(PYTHON) docs/plots.py

# The datasheet's runs (docs/datasheet.md), one `signoff sim` a bench, one bench at a time, each into signoff's own
# folder build/signoff/recava.sim.BENCH/ and its printed figures kept in build/datasheet_runs_BENCH.txt. At most
# DS_JOBS ngspice at once. supply: each row keeps its own mode (iq_slow fast = 0, iq_fast fast = 1) and --at adds
# the temperatures; startup: each row's own conditions (0 C, both modes). Rows are judged here at every corner and
# temperature named, beyond the specification's conditions (iq_slow and iq_fast bound tt, 27 C only), so
# `signoff sim supply` exits 1 on iq_slow at 35 and 70 C. A bench's exit status is therefore printed and kept in its
# file, and does not stop the next bench; docs/datasheet_plots.py (datasheet-plots) then refuses any run folder,
# file or figure that is missing.
DS_CORNERS := tt,ss,ff
DS_JOBS ?= 3
DS_SIM = signoff sim signoff/recava.toml -j $(DS_JOBS)
DS_RUNS := trim supply kick system startup trim_mc psrr supplystep
datasheet-runs: netlists
	@set -o pipefail; \
	run() { b=$$1; shift; echo "== signoff sim $$b $$*"; \
	  $(DS_SIM) $$b "$$@" 2>&1 | tee build/datasheet_runs_$$b.txt; echo "== $$b: signoff sim exit $$?" \
	  | tee -a build/datasheet_runs_$$b.txt; }; \
	run trim --corner $(DS_CORNERS); \
	run supply --corner $(DS_CORNERS) --at temp=0,35,70; \
	run kick --corner $(DS_CORNERS); \
	run system --corner $(DS_CORNERS); \
	run startup --corner $(DS_CORNERS); \
	run trim_mc --corner ss --samples 40; \
	run psrr --corner $(DS_CORNERS); \
	run supplystep --corner $(DS_CORNERS) --at fast=0,1; \
	echo "== rows (build/datasheet_runs_*.txt)"; grep -h '^row \|^== .*exit' $(DS_RUNS:%=build/datasheet_runs_%.txt) || true

datasheet-plots: $(PIP_STAMP)  # after datasheet-runs and model-records
	$(PYTHON) docs/datasheet_plots.py

clean:
	rm -rf build
