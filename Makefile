# ---------------------------------------------------------------------------
# Makefile: netlists, tests and sign-off of the quadrature clock PLL
# ---------------------------------------------------------------------------
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists test signoff loop clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/symbols/*.sym xschem/netlist.sh
	xschem/netlist.sh $* $@

test: netlists
	$(PYTHON) -m pytest -q

signoff: netlists
	signoff run signoff/qpll.toml

loop: netlists
	signoff sim signoff/qpll.toml loop --corner tt

clean:
	rm -rf build
