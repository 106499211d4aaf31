# petite-if-modulator

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists chain test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem $(XSCHEM_FLAGS) -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

clean:
	rm -rf build

# measurement and logic tests
test:
	python3 -m pytest -q -p no:cacheprovider measure/tests

# the chain at typical: figures, and the spectrum plot in doc/
chain: netlists
	signoff sim signoff/modulator.toml chain --corner tt
	python3 measure/plot_spectrum.py build/signoff/modulator.sim.chain/spec/chain/tt/spectrum.csv doc/spectrum_tt.png
