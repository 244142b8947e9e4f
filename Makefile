# redpoll-bridge build and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tgate ota_fc bias vfc clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ratio
CORNER ?= tt
CONFIG := signoff/redpoll.toml

.PHONY: all netlist sim signoff test study clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@tclsh scripts/netlist.tcl $< build/xschem

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
