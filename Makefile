# Trokel: build and check targets. `make test` is what CI runs.
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
# the sequencer's co-simulation library, found by its bare name (benches/lib/seq.sp)
export LD_LIBRARY_PATH := $(CURDIR)/build/rtl$(if $(LD_LIBRARY_PATH),:$(LD_LIBRARY_PATH))

.PHONY: all test measure-test cosim layout signoff agc crossings model-records clean FORCE

all: cosim

# the sequencer as a shared library for ngspice's d_cosim (Verilator)
cosim:
	$(MAKE) -C rtl cosim

# the drawn core: one Magic Tcl script a cell (layout/), placing the kit's
# device generators with the sizes read from spice/; GDS into build/gds/
LAYOUT_CELLS := trokel_gaincell trokel_follower
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/sizes.tcl spice/%.sp
	@mkdir -p build/gds; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ not written"; exit 1; }

measure-test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the pending list is printed;
# the run fails on FAIL or ERROR (SIGNOFF OPEN lists only pending items)
signoff: cosim layout
	@mkdir -p build
	@set -e; for c in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: measure-test signoff

# the whole loop at typical on a 25 dB step up, and a PNG of its envelope
agc:
	signoff sim signoff/trokel.toml attack --corner tt --samples 0
	$(PYTHON) doc/plot_envelope.py build/signoff/trokel.sim.attack/spec/attack/tt/attack.raw 30e-6 doc/agc_attack.png

# Corner crossings, outside CI and not part of `test`: each block's shortest
# bench once at each crossing of benches/crossings.toml (doc/crossings.md).
# One run at a time unless make is given -j (at most -j3 on a shared machine).
# Each run writes build/crossings/CROSSING/BENCH.log and its folder beside it;
# build/crossings/rows.txt collects the rows judged. The target fails if a run
# gives no figure or misses a row at a crossing.
CROSSINGS ?= ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high
CROSS_BENCHES ?= bandwidth comparator stability startup supply loop
CROSS_CONFIG := benches/crossings.toml
CROSS_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(c)/$(b).log))

FORCE:

# one bench at one crossing; the start-up bench with its 1 us ramp only
build/crossings/%.log: FORCE
	@mkdir -p $(@D)
	@c=$(*D); b=$(*F); at=; if [ $$b = startup ]; then at="--at ramp_us=1"; fi; \
	echo "== signoff sim $(CROSS_CONFIG) $$b --corner $$c $$at"; \
	rm -rf build/crossings/$$c/$$b; \
	signoff sim $(CROSS_CONFIG) $$b --corner $$c $$at --out build/crossings/$$c/$$b > $@ 2>&1; \
	echo "exit = $$?" >> $@; cat $@

crossings: $(CROSS_RUNS)
	@bad=0; rm -f build/crossings/rows.txt; for f in $(CROSS_RUNS); do \
	  r=$${f#build/crossings/}; r=$${r%.log}; \
	  grep '^row ' $$f | sed "s|^|$$r: |" >> build/crossings/rows.txt; \
	  if ! grep -q '^row ' $$f || grep -q '^row .*not measured' $$f; then \
	    echo "crossings: $$r gave no figure for a row"; bad=1; \
	  elif ! grep -qx 'exit = 0' $$f; then \
	    echo "crossings: $$r missed a row or failed"; bad=1; fi; \
	done; echo "== build/crossings/rows.txt"; cat build/crossings/rows.txt; exit $$bad

# Long records of the real-number model at its default parameters (the tt fit of
# model/fit.py), outside CI and not part of `test`: compression over knee +0 to
# +40 dB, THD and settled peak against frequency, wake-up time against level,
# attack and release against step size (doc/model_records.md). CSVs into
# build/model_records/; MODEL_RECORD picks one (compress, thd, wakeup, steps).
MODEL_RECORD ?= all
model-records:
	$(PYTHON) model/records.py $(MODEL_RECORD) --out build/model_records

clean:
	rm -rf build
	$(MAKE) -C rtl clean
