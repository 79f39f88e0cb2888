PYTHON ?= python3
CONFIG := signoff/dolquietref.toml

.PHONY: all gmid reference check test signoff reenable crossings clean

all: gmid logic

include logic/logic.mk

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

reference: logic
	signoff sim $(CONFIG) dc --corner tt --samples 0
	signoff sim $(CONFIG) filter --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "open rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build

# runs outside sign-off, recorded in doc/results.rst
OUTSIDE := benches/outside/crossings.toml

reenable: logic
	for corner in slow_cold fast_hot; do \
	  for low in 20u 1m; do \
	    signoff sim $(OUTSIDE) reenable --corner $$corner --samples 0 --at tlow=$$low; \
	  done; \
	done

crossings: logic
	for corner in fast_hot_low slow_cold_passive_low fast_hot_passive_high; do \
	  for bench in dc loop_ccii loop_mult loop_core filter startup; do \
	    signoff sim $(OUTSIDE) $$bench --corner $$corner --samples 0; \
	  done; \
	done
