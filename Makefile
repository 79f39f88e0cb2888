PYTHON ?= python3
CONFIG := signoff/dolquietref.toml

.PHONY: all gmid reference check test signoff reenable clean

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
