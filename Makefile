# ---------------------------------------------------------------------------
# Makefile: netlists, tests and sign-off of the quadrature clock PLL
# ---------------------------------------------------------------------------
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all setup netlists test signoff loop plots clean

all: netlists

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $${HOME:-/tmp}/.xschem

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/symbols/*.sym xschem/netlist.sh | setup
	xschem/netlist.sh $* $@

test: setup netlists
	$(PYTHON) -m pytest -q

signoff: setup netlists
	signoff run signoff/qpll.toml

# whole transistor acquisition from the preset, N = 12 and 19 side by side, at CORNER
# (tt unless set), ending with the 0.1 ns reference step once locked; about 40
# CPU-minutes at tt, progress printed every 30 s. Exits with signoff's verdict.
CORNER   ?= tt
LOOP_DIR := build/signoff/qpll.sim.loop/spec/loop/$(CORNER)
loop: setup netlists
	$(PYTHON) -m benches.loop watch $(LOOP_DIR) -- env LOOP_RUN=acquisition \
	  signoff sim signoff/qpll.toml loop --corner $(CORNER)

.PHONY: logic
logic: setup
	$(PYTHON) -m tb.run

# stock OpenROAD flow on the logic into build/flow, then its slack and routing
# flow_picture draws doc/plots/flow_routed.png from that run's GDS
.PHONY: flow flow_picture
flow: setup
	$(PYTHON) -m benches.flow

flow_picture:
	$${PYTHON_EXE:-python3} flow/picture.py

# plots of the last whole sign-off run (osc, model and loop benches at tt) and of make loop
plots:
	cp build/signoff/qpll/spec/osc/tt/tuning.png doc/plots/tuning_tt.png
	cp build/signoff/qpll/spec/model/tt/phase_noise.png doc/plots/phase_noise_tt.png
	cp build/signoff/qpll/spec/loop/tt/cycles.png doc/plots/cycles_tt.png
	cp build/signoff/qpll.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png
	cp build/signoff/qpll.sim.loop/spec/loop/tt/spectrum.png doc/plots/spectrum_tt.png

# benches at the range crossings and with every wire load doubled, outside CI
# BENCHES="osc divider" runs some benches; their entries in doc/data replace the old ones
.PHONY: crossings wire_loads
crossings: setup netlists
	$(PYTHON) -m benches.sweeps run crossings $(if $(BENCHES),--benches $(BENCHES))

wire_loads: setup netlists
	$(PYTHON) -m benches.sweeps run wire_loads $(if $(BENCHES),--benches $(BENCHES))

# tables of doc/datasheet.rst and README.md from the last whole run of .ci/run
# RUN, RECORD and COST name another run's folder, record and cost record, such as a clean clone's
RUN    ?= build/signoff/qpll
RECORD ?= build/ci/run.json
COST   ?= build/ci/cost.json
.PHONY: datasheet
datasheet:
	$(PYTHON) -m benches.datasheet collect $(RUN) --record $(RECORD) --cost $(COST)
	$(PYTHON) -m benches.datasheet report

clean:
	rm -rf build
