LEAVES := bgr_pnp bgr_res bgr_mirror ota_in ota_out bias startup range_sw
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
DRAWN := bgr_pnp bgr_res bgr_mirror ota_in
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all vref netlist layout test signoff crossings pending check clean

all: vref

vref: netlist
	signoff sim signoff/impergap.toml vref --corner tt --samples 0

netlist: $(NETLISTS)

# xschem needs $(HOME)/.xschem, and parallel runs need the undo buffer in memory
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@

layout: $(LAYOUTS)

# each script draws one leaf of the core and checks it in Magic's DRC
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

test:
	python3 -m pytest -q tests

# every crossing of process, supply, temperature and passives, outside CI
crossings: netlist layout
	tclsh crossings/run.tcl

signoff: netlist layout
	signoff run signoff/core.toml
	signoff run signoff/impergap.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: netlist test signoff pending

clean:
	rm -rf build
