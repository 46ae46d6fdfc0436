# nyarotaryclock: main job and tests.
#   make loop CORNER=tt   the closed transistor loop from a preset band: lock and divided phase error
#   make osc CORNER=tt    every band at seven control voltages
#   make test             Python tests, then `signoff run` of the whole configuration
#   make model CORNER=ss  fit the sampled loop model to the block benches at a corner
#   make bist             the logic's cocotb bench in Icarus around the model
#   make lock|pump|taps|monitor CORNER=...   the other command benches, by hand
#   make divider CORNER=ff_hot   div32 through the tap buffer at the ring's tap swing, 5.5 to 7.5 GHz
#   make bias CORNER=ss   the bias block's vvar reference, follower margin, impedance and load step
#   make pump-mismatch    the pump's dump offset and current match over 8 mismatch samples at tt
#   make pump-step CORNER=ss   the pump bench with its step run, which CI takes at tt alone
#   make power-on CORNER=ss_cold   bias and pump from a supply ramp: vvar's and the trim's settling
#   make osc-sweep        every band at seven control voltages at every corner (recorded)
#   make crossings        each block's shortest bench at the crossings of the ranges (recorded)
#   make layout           draw the CML divide-by-2, check DRC and LVS, extract it, judge its row
#   make plots            the committed PNGs, from the last bench runs in build/
#   make record           copy the figures of the last signoff runs (build/signoff) into doc/runs/signoff.json
#   make datasheet        write doc/datasheet.md from that record
CORNER ?= tt
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/layout/cml_div2.gds

.PHONY: setup gds extract layout loop osc bias divider osc-sweep model lock bist flow pump power-on taps monitor crossings sizing tables test pytest signoff plots record datasheet clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the divider's layout, drawn with the kit's PCells
gds: $(GDS)

$(GDS): layout/cml_div2.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$@ -r layout/cml_div2.py

# the netlist extracted from it, which the benches run by hand simulate (SCHEMATIC=1: the schematic)
extract: build/extracted/cml_div2.spice

build/extracted/cml_div2.spice: $(GDS) ip/cml_div2.sp
	signoff extract signoff/cml_div2.toml

# DRC, LVS, extraction and the divider's row at every corner
layout: setup extract
	signoff run -j 8 signoff/cml_div2.toml

loop: setup extract
	CORNER=$(CORNER) $(PY) benches/loop.py

bias: setup
	CORNER=$(CORNER) $(PY) benches/bias.py

osc: setup extract
	CORNER=$(CORNER) $(PY) benches/osc.py

osc-sweep: setup extract
	$(PY) benches/osc_sweep.py

model: setup extract
	CORNER=$(CORNER) $(PY) benches/model.py

bist: setup
	$(PY) benches/bist.py

# the logic through the kit's stock OpenROAD flow, in build/flow, on two cores
flow: setup
	NUM_CORES=2 $(PY) flow/logic_flow.py

lock: setup extract
	CORNER=$(CORNER) $(PY) benches/lock.py

divider: setup extract
	CORNER=$(CORNER) $(PY) benches/divider.py

pump: setup extract
	CORNER=$(CORNER) $(PY) benches/pump.py

.PHONY: pump-mismatch pump-step
pump-step: setup extract
	CORNER=$(CORNER) PUMP_STEP=1 BENCH_JOBS=2 $(PY) benches/pump.py

pump-mismatch: setup extract
	CORNER=$(CORNER) BENCH_JOBS=2 $(PY) benches/pump.py mismatch

power-on: setup
	CORNER=$(CORNER) $(PY) benches/power_on.py

taps: setup extract
	CORNER=$(CORNER) $(PY) benches/taps.py

monitor: setup extract
	CORNER=$(CORNER) $(PY) benches/monitor.py

crossings: setup extract
	$(PY) benches/crossings.py

sizing: setup
	CORNER=$(CORNER) $(PY) sizing/ring_sizing.py

tables: setup
	$(PY) sizing/kit_tables.py

pytest: setup
	$(PY) -m pytest -q tests

# Both configurations run at once, the drawn divider's printed after the whole IP's. -j 80
# starts every run of the whole IP at once (see signoff/nyarotaryclock.toml), and the divider's
# bench runs at normal priority so that those runs cannot starve it.
signoff: setup gds
	signoff run -j 8 signoff/cml_div2.toml > build/cml_div2.log 2>&1 & drawn=$$!; \
	signoff run -j 80 signoff/nyarotaryclock.toml; models=$$?; \
	wait $$drawn; drawn=$$?; cat build/cml_div2.log; \
	exit $$(( models || drawn ))

# The Python tests run beside the sign-off and print when it ends.
test: setup gds
	$(PY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; passed=$$?; cat build/pytest.log; \
	exit $$(( signed || passed ))

plots: setup gds
	$(PY) doc/plots/make_plots.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$(GDS) -rd png=doc/plots/layout.png -r layout/cml_div2.py

# FROM=DIR reads the runs of another tree's build/signoff, such as a CI clone's
record: setup
	$(PY) doc/datasheet.py record $(if $(FROM),--from $(FROM))

datasheet: setup
	$(PY) doc/datasheet.py

clean:
	rm -rf build
