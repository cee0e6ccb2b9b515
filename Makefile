# Hual: build and check targets. Every simulation goes through `signoff`, the
# project's sign-off tool (see README.md); only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/hual_*.py))

.PHONY: all venv pattern test unit layout generated check-generated offset-summary bench-times blocks crossings plots datasheet-plots flow clean

all: generated layout

# The main job: the whole core reproduces the 64-cycle sign pattern at typical.
# Its bench simulates the drawn blocks' extraction, so the layouts come first.
pattern: generated layout
	signoff sim signoff/hual.toml pattern --corner tt

# The test command (CI's): generated files current, the lock, then signoff run,
# whole, on every configuration; the pending list is printed last
test: check-generated unit layout venv
	signoff lock
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# cocotb and matplotlib, from PyPI
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Tests of the project's own scripts
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Layouts: GDS is built here, never committed
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the latch and the generator take their device sizes from the schematic
build/gds/hual_es.gds: cells/hual_es.spice
build/gds/hual_ngen.gds: cells/hual_ngen.spice
# the flip-flop and the XOR tree share the column template, the generator its rails
build/gds/hual_xor4.gds build/gds/hual_dff.gds build/gds/hual_ngen.gds: layout/columns.py

# One committed picture of each layout
PNG := $(patsubst layout/%.py,doc/%_layout.png,$(wildcard layout/hual_*.py))

plots: $(PNG)

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

# Datasheet curves from the last signoff run (offset samples, regeneration at ss),
# and the latch's design-space plot from the table in doc/design-log.md
datasheet-plots: venv
	$(VENV)/bin/python scripts/plot_datasheet.py build/signoff/hual/spec
	$(VENV)/bin/python scripts/plot_study.py

# The logic (post-processor and health tests) through the stock flow by hand (signoff runs flow/flow.py itself)
flow:
	flow/run_flow.sh build/flow

# Generated sources, committed with their generator
generated: benches/pattern_sources.inc

benches/pattern_sources.inc: scripts/gen_pattern.py tests/cases/pattern64.txt
	$(PYTHON) scripts/gen_pattern.py tests/cases/pattern64.txt > $@

check-generated:
	@mkdir -p build
	@$(PYTHON) scripts/gen_pattern.py tests/cases/pattern64.txt > build/pattern_sources.check
	@cmp -s build/pattern_sources.check benches/pattern_sources.inc \
	  || { echo "benches/pattern_sources.inc is stale: run make generated"; exit 1; }
	@echo "generated files are current"

# d against the residual offset, per corner, from the last signoff run
offset-summary:
	$(PYTHON) scripts/offset_summary.py build/signoff/hual/spec/offset

# Measured time of each bench in the last signoff run (R15)
bench-times:
	$(PYTHON) scripts/bench_times.py build/signoff/hual/spec

# Block benches of the leaf cells (design aids, no row of their own)
blocks:
	for b in blk_ngen blk_xor4 blk_dff; do for c in tt ss ff; do \
	  signoff sim signoff/hual.toml $$b --corner $$c || exit 1; done; done

# Crossings of the specification's ranges, outside CI: each block's shortest
# bench once at slow and cold (1.5 and 1.95 V), fast and hot at 1.5 V, and the
# kit's passives against the transistors (corners in signoff/crossings.toml).
# Each run's table is in build/signoff/crossings/CROSSING.BENCH/spec/table.md.
CROSSING_BENCHES := eqres noise blk_ngen blk_xor4 blk_dff
CROSSINGS := ss_cold_1v5:ss:1.5:-40 ss_cold_1v95:ss:1.95:-40 ff_hot_1v5:ff:1.5:105 \
  ff_rc_high:ff_rc_high:1.95:105 ss_rc_low:ss_rc_low:1.5:-40

crossings:
	signoff validate signoff/crossings.toml
	@mkdir -p build/signoff/crossings
	@status=0; for b in $(CROSSING_BENCHES); do for x in $(CROSSINGS); do \
	  set -- $$(echo $$x | tr ':' ' '); \
	  echo "== $$b at $$1 ($$2, $$3 V, $$4 C)"; \
	  signoff sim signoff/crossings.toml $$b --corner $$2 --at vdd=$$3 --at temp=$$4 -j 2 \
	    --out build/signoff/crossings/$$1.$$b > build/signoff/crossings/$$1.$$b.log 2>&1 \
	    || status=1; \
	  grep '^row' build/signoff/crossings/$$1.$$b.log || { status=1; tail -3 build/signoff/crossings/$$1.$$b.log; }; \
	done; done; exit $$status

clean:
	rm -rf build
