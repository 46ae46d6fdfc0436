# nyarotaryclock: main job and tests.
#   make loop CORNER=tt   the closed transistor loop from a preset band: lock and divided phase error
#   make osc CORNER=tt    every band at seven control voltages
#   make test             Python tests, then `signoff run` of the whole configuration
#   make model CORNER=ss  fit the sampled loop model to the block benches at a corner
#   make bist             the logic's cocotb bench in Icarus around the model
#   make lock|pump|taps|monitor CORNER=...   the other command benches, by hand
#   make osc-sweep        every band at seven control voltages at every corner (recorded)
#   make crossings        each block's shortest bench at the crossings of the ranges (recorded)
#   make plots            the committed PNGs, from the last bench runs in build/
CORNER ?= tt
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: setup loop osc osc-sweep model lock bist pump taps monitor crossings sizing tables test pytest signoff plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

loop: setup
	CORNER=$(CORNER) $(PY) benches/loop.py

osc: setup
	CORNER=$(CORNER) $(PY) benches/osc.py

osc-sweep: setup
	$(PY) benches/osc_sweep.py

model: setup
	CORNER=$(CORNER) $(PY) benches/model.py

bist: setup
	$(PY) benches/bist.py

lock: setup
	CORNER=$(CORNER) $(PY) benches/lock.py

pump: setup
	CORNER=$(CORNER) $(PY) benches/pump.py

taps: setup
	CORNER=$(CORNER) $(PY) benches/taps.py

monitor: setup
	CORNER=$(CORNER) $(PY) benches/monitor.py

crossings: setup
	$(PY) benches/crossings.py

sizing: setup
	CORNER=$(CORNER) $(PY) sizing/ring_sizing.py

tables: setup
	$(PY) sizing/kit_tables.py

pytest: setup
	$(PY) -m pytest -q tests

# -j 80 starts every run at once (see signoff/nyarotaryclock.toml)
signoff: setup
	signoff run -j 80 signoff/nyarotaryclock.toml

test: pytest signoff

plots: setup
	$(PY) doc/plots/make_plots.py

clean:
	rm -rf build
