# redpoll-bridge build and sign-off

PDK_ROOT ?= /opt/pdk
CELLS := tgate tgate_small ota_fc bias vfc phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ratio
CORNER ?= tt
CONFIG := signoff/redpoll.toml

.PHONY: all deps netlist cosim logic logic_bench sim signoff test study convert clean

all: netlist cosim logic

# Debian packages that the image may lack; the EDA tools come with the image
deps:
	@command -v tclsh >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl; }
	@for tool in ngspice xschem iverilog vvp verilator yosys signoff; do \
		command -v $$tool >/dev/null || { echo "missing $$tool, which comes with the machine image" >&2; exit 1; }; \
	done

netlist: deps $(NETLISTS)

# clockgen for the whole-circuit decks
cosim: deps build/cosim/clockgen_cosim.so

build/cosim/clockgen_cosim.so: rtl/clock_cells.sv rtl/clockgen.sv benches/lib/clockgen_cosim.v benches/lib/clockgen_cosim.vlt scripts/cosim.tcl
	@tclsh scripts/cosim.tcl build/cosim

build/xschem/%.spice: xschem/%.sch
	@tclsh scripts/netlist.tcl $< build/xschem

sim: netlist cosim logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist cosim logic
	signoff run $(CONFIG)

study: deps build/model/loop_study.vvp
	vvp -n build/model/loop_study.vvp

build/model/loop_study.vvp: model/redpoll_loop.sv model/loop_study.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/redpoll_loop.sv model/loop_study.sv

test: deps build/model/loop_study.vvp
	tclsh tests/run.tcl

convert: netlist cosim
	signoff sim $(CONFIG) convert --corner tt

# clockgen's gate-level netlist, and its transistor view checked in ngspice
logic: build/logic/clockgen.spice

build/logic/clockgen.spice: rtl/clockgen.sv rtl/clock_cells.sv scripts/synth_logic.tcl
	@command -v yosys >/dev/null || { echo "missing yosys, which comes with the machine image" >&2; exit 1; }
	@mkdir -p build/logic
	yosys -q -l build/logic/synthesis.log -c scripts/synth_logic.tcl

# clockgen's self-checking bench on the RTL and the netlist
logic_bench: deps
	@command -v yosys >/dev/null || { echo "missing yosys, which comes with the machine image" >&2; exit 1; }
	tclsh benches/logic.tcl

clean:
	rm -rf build
