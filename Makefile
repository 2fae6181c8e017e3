# Trokel: build and check targets. `make test` is what CI runs.
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
# the sequencer's co-simulation library, found by its bare name (benches/lib/seq.sp)
export LD_LIBRARY_PATH := $(CURDIR)/build/rtl$(if $(LD_LIBRARY_PATH),:$(LD_LIBRARY_PATH))

.PHONY: all test measure-test cosim signoff agc clean

all: cosim

# the sequencer as a shared library for ngspice's d_cosim (Verilator)
cosim:
	$(MAKE) -C rtl cosim

measure-test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the pending list is printed;
# the run fails on FAIL or ERROR (SIGNOFF OPEN lists only pending items)
signoff: cosim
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
	signoff sim signoff/trokel.toml attack --corner tt
	$(PYTHON) doc/plot_envelope.py build/signoff/trokel.sim.attack/spec/attack/tt/attack.raw 30e-6 doc/agc_attack.png

clean:
	rm -rf build
	$(MAKE) -C rtl clean
