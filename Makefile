PYTHON ?= python3
CONFIG := signoff/dolquietref.toml

.PHONY: all gmid reference check test signoff reenable crossings cases noise-devices clean layout layout-png datasheet spread shift-samples model-samples

all: gmid logic

include logic/logic.mk
include flow/flow.mk

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

reference: logic layout
	signoff sim $(CONFIG) dc --corner tt --samples 0
	signoff sim $(CONFIG) filter --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@echo "open rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/capmult.toml
	signoff run signoff/margins.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build

# multiplier layout and its picture
layout:
	$(PYTHON) layout/capmult.py build/layout/capmult.gds

layout-png: layout
	$(PYTHON) layout/plot.py build/layout/capmult.gds doc/capmult_layout.png

# the datasheet's table and curves, from the last sign-off run in build/signoff/dolquietref
datasheet: layout
	$(PYTHON) doc/datasheet.py

# runs outside sign-off, recorded with the results
OUTSIDE := benches/outside/crossings.toml

reenable: logic
	for corner in slow_cold fast_hot; do \
	  for low in 20u 1m; do \
	    signoff sim $(OUTSIDE) reenable --corner $$corner --samples 0 --at tlow=$$low; \
	  done; \
	done

crossings: logic
	for corner in slow_cold_passive_low fast_hot_passive_high slow_hot fast_cold; do \
	  for bench in dc noise shift psr loop_core loop_ccii loop_mult filter startup; do \
	    signoff sim $(OUTSIDE) $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner; \
	  done; \
	done

# recorded cases outside sign-off: flicker exponent, vref_y body noise, start-up probe, supply paths
CASES := benches/outside/cases.toml

cases: logic
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CASES) noise_af --corner $$corner --samples 0 --at af_small=1.30 --out build/cases/noise_af_$$corner; \
	  signoff sim $(CASES) vref_y_noise --corner $$corner --samples 0 --out build/cases/vref_y_noise_$$corner; \
	  signoff sim $(CASES) startup_probe --corner $$corner --samples 0 --at tlow=20u --out build/cases/startup_probe_$$corner; \
	done
	signoff sim $(CASES) psr_paths --corner fast_hot_low --samples 0 --out build/cases/psr_paths

# mismatch records outside sign-off: the spread over three seeds of 20 samples and the bypass
# step over 20 samples at each locked corner, multiplier extracted
CORNERS := tt slow_cold fast_hot fast_hot_low
MISMATCH := benches/outside/mismatch.toml
JOBS ?= 2

spread: logic layout
	for corner in $(CORNERS); do \
	  for seed in 1 2 3; do \
	    signoff sim $(CONFIG) dc --corner $$corner --samples 20 --seed $$seed -j $(JOBS) --out build/spread/$$corner-$$seed; \
	  done; \
	done
	$(PYTHON) scripts/mismatch.py spread build/spread/*

shift-samples: logic layout
	for corner in $(CORNERS); do \
	  signoff sim $(MISMATCH) shift --corner $$corner --samples 20 -j $(JOBS) --out build/shift_samples/$$corner; \
	done
	$(PYTHON) scripts/mismatch.py shift build/shift_samples/*

# the model's spread with 60 seeds of each block's mismatch, for the comparison with the spread
model-samples: logic layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --at samples=60 -j $(JOBS) --out build/model_samples/$$corner; \
	done

# output noise of every device by block, outside sign-off: fast_hot over the noise row's band and tt
# from 0.1 to 10 Hz. the schematic is simulated, because the extraction renames the multiplier's devices.
NOISE := benches/outside/noise.toml
NOISE_RUNS := build/noise_devices

noise-devices: logic
	signoff sim $(NOISE) noise_devices --corner fast_hot --schematic --samples 0 -j 1 --out $(NOISE_RUNS)/fast_hot
	$(PYTHON) scripts/noise_devices.py $(NOISE_RUNS)/fast_hot/spec/noise_devices/fast_hot --low 10 --high 100e3 \
	  --table $(NOISE_RUNS)/fast_hot.csv
	signoff sim $(NOISE) noise_devices --corner tt --schematic --samples 0 -j 1 --out $(NOISE_RUNS)/tt
	$(PYTHON) scripts/noise_devices.py $(NOISE_RUNS)/tt/spec/noise_devices/tt --low 0.1 --high 10 \
	  --table $(NOISE_RUNS)/tt.csv
