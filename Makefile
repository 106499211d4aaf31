# petite-if-modulator

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists chain trtol test clean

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
chain: netlists pex
	signoff sim signoff/modulator.toml chain --corner tt
	python3 measure/plot_spectrum.py build/signoff/modulator.sim.chain/spec/chain/tt/spectrum.csv doc/spectrum_tt.png

# the chain's truncation tolerance against the default (note doc/notes/chain-truncation-tolerance.md)
trtol: netlists pex
	signoff sim signoff/modulator.toml trtol --corner tt --out build/trtol-tt
	signoff sim signoff/modulator.toml trtol --corner ff_cold --out build/trtol-ff_cold

# the drawn cells of resonator1, from the kit's generators and the drawing script, each GDS from a
# run of its own (layout/resonator1.tcl says why)
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# netlists that signoff/resonator1.toml reads beside the drawn cells
R1_SIGNOFF := ota ota_small bias clockgen booster vcm_divider dac

.PHONY: layout
layout: build/gds/ota.gds build/gds/resonator1.gds build/resonator1.spice $(R1_SIGNOFF:%=build/xschem/%.spice)

build/gds/ota.gds build/gds/resonator1.gds &: layout/resonator1.tcl
	@mkdir -p build/gds
	@rm -f build/gds/ota.gds build/gds/resonator1.gds
	LAYOUT_TOP=ota magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator1.tcl </dev/null
	LAYOUT_TOP=resonator1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator1.tcl </dev/null
	@test -s build/gds/ota.gds && test -s build/gds/resonator1.gds || { echo "no layout written"; exit 1; }

# schematic of resonator1 for LVS, without the wire estimates of its leaf cells (C lines)
R1_LEAVES := ota ota_small cmfb tgate tgate_r1 bswitch bswitch_r1 input_switch
build/resonator1.spice: spice/mim_arrays.spice spice/delay_sum.spice spice/delay_unit.spice spice/resonator1.spice $(R1_LEAVES:%=build/xschem/%.spice)
	cat spice/mim_arrays.spice spice/delay_sum.spice spice/delay_unit.spice spice/resonator1.spice | grep -v '^cw' > $@
	for cell in $(R1_LEAVES); do grep -v '^C' build/xschem/$$cell.spice >> $@; done

# the drawn cells as the modulator simulates them: Magic's C-only extraction (through signoff),
# with each device's fingers merged back into one instance (layout/merge_fingers.py)
.PHONY: pex
pex: build/pex/ota.spice build/pex/resonator1.spice

build/extracted/ota.spice build/extracted/resonator1.spice &: build/gds/ota.gds build/gds/resonator1.gds build/resonator1.spice $(R1_SIGNOFF:%=build/xschem/%.spice)
	signoff extract signoff/resonator1.toml ota resonator1

# the OTA's devices keep their schematic names, for the benches that probe them
build/pex/ota.spice: build/extracted/ota.spice build/xschem/ota.spice layout/merge_fingers.py
	@mkdir -p build/pex
	python3 layout/merge_fingers.py $< build/xschem/ota.spice > $@

build/pex/resonator1.spice: build/extracted/resonator1.spice layout/merge_fingers.py
	@mkdir -p build/pex
	python3 layout/merge_fingers.py $< > $@
