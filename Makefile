# Recava: build every view and run the whole circuit at typical.
#   make                  the drawn core (layout/core.tcl: build/layout/, build/recava_wells.spice), netlists of the
#                         xschem leaves into build/, then every bench at tt (results table)
#   make layout           the drawn core and its wells' junctions only
#   make test             pytest, then `signoff run` on each configuration in signoff/
#   make sim BENCH=x CORNER=tt [AT=fast=1]   one bench at one corner
#   make review           the design-review runs (gmin, tau, edge, fast_loop's g_margin) at every corner
#   make schematics       type out the generated schematics again (core array; bias loop; buffer)
#   make plots            the README's plots from the last `signoff run` (docs/plots.py)
SHELL := /bin/bash
CELLS := recava_core recava_bias recava_ota recava_buf
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt
# benches and the `at` values their typical rows use
TT_RUNS := trim supply:fast=0 supply:fast=1 kick buffer_loop:fast=0 buffer_loop:fast=1 fast_loop psrr \
           startup:fast=0 startup:fast=1 system

.PHONY: all layout netlists typical test pytest signoff sim review schematics plots clean

all: netlists typical

netlists: $(NETLISTS) build/recava_pw2dn.spice layout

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
	$(PYTHON) cells/recava_loop_gen.py
	$(PYTHON) cells/recava_buf_gen.py

# the kit's well junction with rs = 0, read from $(PDK_ROOT) (signoff/recava.toml includes it)
build/recava_pw2dn.spice: spice/make_pw2dn.py
	@mkdir -p build
	$(PYTHON) spice/make_pw2dn.py > $@.tmp && mv $@.tmp $@

# Every bench at the typical corner, one at a time, each with its own run folder; results in build/typical.txt.
typical: netlists
	@set -o pipefail; rm -f build/typical.txt; fail=0; \
	for r in $(TT_RUNS); do b=$${r%%:*}; a=$${r#*:}; [ "$$a" = "$$r" ] && a=""; \
	  echo "== $$b $${a:+($$a)}" | tee -a build/typical.txt; \
	  signoff sim signoff/recava.toml $$b --corner tt $${a:+--at $$a} 2>&1 | tee -a build/typical.txt \
	    || fail=1; \
	done; exit $$fail

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sim: netlists
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name CORNER=tt [AT=fast=1]"; exit 2; }
	signoff sim signoff/recava.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

review: netlists
	set -o pipefail; signoff sim signoff/recava.toml gmin tau edge fast_loop --corner tt,ss,ff 2>&1 | tee build/review.txt

plots:
	$(PYTHON) docs/plots.py

clean:
	rm -rf build
