PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decode detector-noise corners test clean

all: decode detector-noise

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

decode: $(VENV)/ready
	signoff sim signoff/tsumi.toml decode --corner tt --samples 0

detector-noise: $(VENV)/ready
	signoff sim signoff/tsumi.toml detector_noise --corner tt

corners: $(VENV)/ready
	for corner in tt ss_hot ss_cold ff_cold; do \
	  for bench in lna_gain lna_s11 lna_noise lna_stability startup detector_noise; do \
	    signoff sim signoff/tsumi.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build $(VENV)
