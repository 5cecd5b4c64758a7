# sadtrim build: leaf netlists from xschem, the logic from RTL to kit cells

CELLS := sadtrim_ota sadtrim_follower sadtrim_trim sadtrim_bias sadtrim_unit \
         sadtrim_steer sadtrim_latch sadtrim_clkbuf sadtrim_load
PYTHON ?= python3
export TMPDIR := /tmp

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic stimulus layout extract layout-png crossings mismatch run clean
all: netlists logic stimulus spice/sadtrim_array.spice build/array/sadtrim_array_schematic.spice layout extract

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* $@

# code sequences of the benches
SEQUENCES := function ramp step power
stimulus: $(SEQUENCES:%=build/stimulus/%.vec)

build/stimulus/%.vec: sadtrim/stimulus.py
	$(PYTHON) -m sadtrim.stimulus $* $@

# the array netlist is committed; this keeps it equal to its generator
spice/sadtrim_array.spice: scripts/array_netlist.py
	$(PYTHON) scripts/array_netlist.py $@

# The same array under its own name, which unit_schematic simulates once the array has a layout.
build/array/sadtrim_array_schematic.spice: scripts/array_netlist.py
	mkdir -p build/array
	$(PYTHON) scripts/array_netlist.py --name sadtrim_array_schematic $@

# array layout: Magic draws it from the matrix order of the netlist script
PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sadtrim_array.gds

build/layout/placement.tcl: scripts/array_netlist.py
	mkdir -p build/layout
	$(PYTHON) scripts/array_netlist.py --placement $@

# Magic goes on after a Tcl error, so the GDS is removed first and must come back.
build/layout/sadtrim_array.gds: layout/sadtrim_array.tcl build/layout/placement.tcl
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/sadtrim_array.tcl \
	  < /dev/null > magic.log 2>&1
	test -s $@ || { tail -n 30 build/layout/magic.log; exit 1; }

# The macro benches simulate Magic's extraction with its smallest couplings grounded.
extract: build/extracted/sadtrim_array_lumped.spice

build/extracted/sadtrim_array_lumped.spice: build/layout/sadtrim_array.gds spice/sadtrim_array.spice \
  build/xschem/sadtrim_unit.spice build/xschem/sadtrim_steer.spice scripts/lump_caps.py
	signoff extract signoff/sadtrim_array.toml sadtrim_array
	$(PYTHON) scripts/lump_caps.py build/extracted/sadtrim_array.spice $@

layout-png: doc/array_layout.png

doc/array_layout.png: build/layout/sadtrim_array.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# logic: register and decoder, synthesised on sky130_fd_sc_hd, written as SPICE of kit cells
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
LOGIC_FLOW := build/logic/flow
LOGIC_PORTS := clk rst_n d[7:0] t[14:0] b[3:0]

logic: build/logic/sadtrim_logic.spice

# The flow keeps its own timestamps, so a stale run is cleared to force a fresh synthesis.
build/logic/sadtrim_logic.v: rtl/sadtrim_logic.sv synth/config.mk synth/constraint.sdc
	rm -rf $(LOGIC_FLOW) $@
	mkdir -p $(LOGIC_FLOW)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/synth/config.mk \
	  WORK_HOME=$(CURDIR)/$(LOGIC_FLOW) NUM_CORES=2 synth > $(LOGIC_FLOW)/synth.log 2>&1 \
	  || { tail -n 40 $(LOGIC_FLOW)/synth.log; exit 1; }
	cp $(LOGIC_FLOW)/results/sky130hd/sadtrim_logic/base/1_2_yosys.v $@

build/logic/sadtrim_logic.spice: build/logic/sadtrim_logic.v synth/gate2spice.py
	$(PYTHON) synth/gate2spice.py --kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	  --ports '$(LOGIC_PORTS)' $< $@

# sweeps beyond CI, recorded in doc/crossings.md
crossings: all
	$(PYTHON) scripts/sweeps.py crossings

mismatch: all
	$(PYTHON) scripts/sweeps.py mismatch

# main job: the code sequence at tt, and a plot of its output
FUNCTION_RUN := build/signoff/sadtrim.sim.function/spec/function/tt
run: all
	signoff sim signoff/sadtrim.toml function --corner tt
	$(PYTHON) -m sadtrim.plot $(FUNCTION_RUN)/function.txt 1.8 doc/function_tt.png

clean:
	rm -rf build
