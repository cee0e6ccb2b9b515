# Hual: build and check targets. Every simulation goes through `signoff`, the
# project's sign-off tool (see README.md); only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/hual_*.py))

.PHONY: all pattern test unit layout generated check-generated offset-summary bench-times blocks clean

all: generated layout

# The main job: the whole core reproduces the 64-cycle sign pattern at typical
pattern: generated
	signoff sim signoff/hual.toml pattern --corner tt

# The test command (CI's): generated files current, the lock, then signoff run,
# whole, on every configuration; the pending list is printed last
test: check-generated unit layout
	signoff lock
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Tests of the project's own scripts
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Layouts: GDS is built here, never committed
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# Generated sources, committed with their generator
generated: benches/pattern_sources.inc

benches/pattern_sources.inc: benches/gen_pattern.py tests/cases/pattern64.txt
	$(PYTHON) benches/gen_pattern.py tests/cases/pattern64.txt > $@

check-generated:
	@mkdir -p build
	@$(PYTHON) benches/gen_pattern.py tests/cases/pattern64.txt > build/pattern_sources.check
	@cmp -s build/pattern_sources.check benches/pattern_sources.inc \
	  || { echo "benches/pattern_sources.inc is stale: run make generated"; exit 1; }
	@echo "generated files are current"

# d against the residual offset, per corner, from the last signoff run
offset-summary:
	$(PYTHON) benches/offset_summary.py build/signoff/hual/spec/offset

# Measured time of each bench in the last signoff run (R15)
bench-times:
	$(PYTHON) benches/bench_times.py build/signoff/hual/spec

# Block benches of the leaf cells (design aids, no row of their own)
blocks:
	for b in blk_ngen blk_xor4 blk_dff; do for c in tt ss ff; do \
	  signoff sim signoff/hual.toml $$b --corner $$c || exit 1; done; done

clean:
	rm -rf build
