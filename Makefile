PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decode detector-noise model layout pex cosim logic corners crossings sweeps plots datasheet test clean

all: decode detector-noise

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

decode: $(VENV)/ready pex
	signoff sim signoff/tsumi.toml decode --corner tt --samples 0

detector-noise: $(VENV)/ready pex
	signoff sim signoff/tsumi.toml detector_noise --corner tt

# block runs at tt, the model fitted to them and its bit error rate search in icarus
model: $(VENV)/ready pex
	signoff sim signoff/tsumi.toml model --corner tt

# the drawn core, lna_core and squarer, as gds in build/gds
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# the netlists that every configuration simulates for the drawn core: Magic's extraction, each
# transistor's fingers folded into one device by layout/fingers.py, wiring capacitance kept whole
pex: layout
	signoff extract layout/extract.toml lna_core squarer
	mkdir -p build/pex
	for cell in lna_core squarer; do $(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; done

# rx_sync from its rtl and the clock phase line's stepper, built for ngspice's d_cosim
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/rx_sync_cosim bench/rx_sync_cosim.sv rtl/rx_sync.sv
	iverilog -g2012 -o build/cosim/clkphase_stepper bench/clkphase_stepper.sv

# rx_sync through the openroad flow on sky130hd, its gds in build/logic
logic:
	sh logic/flow.sh

corners: $(VENV)/ready pex
	signoff sim signoff/tsumi.toml lna_gain lna_s11 lna_noise lna_stability startup detector_noise readiness supply_rejection --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --out build/corners

# rows that hold only at tt (decode_5mv, power) report misses here, so the exit status is not used, and
# doc/results.py fails instead where a run printed no figures; ss_cold_high, where the noise is highest, also
# runs the estimate over 16 mismatch samples
crossings: $(VENV)/ready pex
	-signoff sim bench/crossings.toml lna_gain lna_s11 lna_noise lna_stability startup detector_noise bb_stability comparator_delay readiness supply_rejection --corner ff_passives_high,ss_passives_low,ss_hot_lowres,ss_cold_high --out build/crossings
	-signoff sim bench/crossings.toml decode sensitivity_estimate --corner ff_passives_high,ss_passives_low,ss_hot_lowres,ss_cold_high --samples 0 --out build/crossings_decode
	-signoff sim bench/crossings.toml sensitivity_estimate --corner ss_cold_high --samples 16 --out build/crossings_mismatch

# the rows too long for ci, in bench/sweeps.toml: about 80 runs of 10 to 20 minutes of one core each and one of
# over an hour. the figures are in each run's spec/table.md, and the misses, listed in signoff/pending, make the
# exit status unusable here, as in crossings
sweeps: $(VENV)/ready pex cosim
	-signoff sim bench/sweeps.toml readiness_decode readiness_corners sync_corners --out build/sweeps
	-signoff sim bench/sweeps.toml sensitivity_estimate --corner tt,ss_hot,ff_hot_low,ss_cold --samples 16 --out build/sweeps_estimate

# RUN_FLAGS=--release makes the sign-off runs that the tables quote release runs
datasheet: crossings sweeps
	for config in $(CONFIGS); do signoff run $$config $(RUN_FLAGS) || exit 1; done
	signoff sim signoff/tsumi.toml detector_noise pulse_peak block_power --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --out build/noise
	$(VENV)/bin/python doc/results.py build/signoff/tsumi build/noise > doc/results.rst
	$(VENV)/bin/python doc/results.py build/crossings build/crossings_decode build/crossings_mismatch --benches lna_gain,lna_s11,lna_noise,lna_stability,startup,detector_noise,bb_stability,comparator_delay,readiness,supply_rejection,decode,sensitivity_estimate > doc/crossings.rst
	for config in $(CONFIGS); do $(VENV)/bin/python doc/summary.py $$config build/signoff/$$(basename $$config .toml)/spec/values.csv --run "signoff run $$config $(RUN_FLAGS)" --extracted "LNA core and squarer" || exit 1; done > doc/summary.rst

# the curves of the datasheet: gain, S11, noise figure, supply rejection and the model's bit error rate at the five corners,
# the decode pattern and one pulse through each stage at tt, and the layout of the core
plots: $(VENV)/ready pex
	signoff sim signoff/tsumi.toml lna_gain lna_s11 lna_noise supply_rejection model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0 --out build/plots
	signoff sim signoff/tsumi.toml decode block_power --corner tt --samples 0 --out build/plots_tt
	$(VENV)/bin/python doc/plots.py build/plots build/plots_tt
	$(PYTHON_EXE) doc/layout_plot.py build/gds doc

test: $(VENV)/ready pex cosim
	$(VENV)/bin/python -m pytest -q tests
	for config in $(CONFIGS); do /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" signoff run $$config || exit 1; done

clean:
	rm -rf build $(VENV)
