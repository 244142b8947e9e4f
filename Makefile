# redpoll-bridge build and sign-off

PDK_ROOT ?= /opt/pdk
CELLS := tgate tgate_small ota_fc bias vfc clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ratio
CORNER ?= tt
CONFIG := signoff/redpoll.toml

.PHONY: all deps netlist sim signoff test study convert clean

all: netlist

# Debian packages that the image may lack; the EDA tools come with the image
deps:
	@command -v tclsh >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl; }
	@for tool in ngspice xschem iverilog vvp signoff; do \
		command -v $$tool >/dev/null || { echo "missing $$tool, which comes with the machine image" >&2; exit 1; }; \
	done

netlist: deps $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@tclsh scripts/netlist.tcl $< build/xschem

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

study: deps build/model/loop_study.vvp
	vvp -n build/model/loop_study.vvp

build/model/loop_study.vvp: model/redpoll_loop.sv model/loop_study.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/redpoll_loop.sv model/loop_study.sv

test: deps build/model/loop_study.vvp
	tclsh tests/run.tcl

convert: netlist
	signoff sim $(CONFIG) convert --corner tt

clean:
	rm -rf build
