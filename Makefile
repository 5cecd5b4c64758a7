# sadtrim build: leaf netlists from xschem, the logic from RTL to kit cells

CELLS := sadtrim_ota sadtrim_follower sadtrim_trim sadtrim_bias sadtrim_unit \
         sadtrim_steer sadtrim_latch sadtrim_clkbuf sadtrim_rstshift sadtrim_load
PYTHON ?= python3
export TMPDIR := /tmp

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic stimulus layout extract layout-png datasheet crossings mismatch ramp-compare trim-spread run clean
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
PDK_ROOT ?= /opt/pdk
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

# the datasheet's curves, from the spec folder of a whole sign-off run; RUN names that run
SIGNOFF_SPEC ?= build/signoff/sadtrim/spec
RUN ?= the sign-off run in $(SIGNOFF_SPEC)
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_SPEC) doc '$(RUN)'

# logic: register and decoder, through the ORFS flow to a routed layout, written as SPICE of kit cells
logic: build/logic/sadtrim_logic.spice

build/logic/sadtrim_logic.spice: rtl/sadtrim_logic.sv synth/config.mk synth/constraint.sdc synth/flow.py
	$(PYTHON) synth/flow.py build/logic

# sweeps beyond CI, recorded in doc/crossings.md
crossings: all
	$(PYTHON) scripts/sweeps.py crossings

mismatch: all
	$(PYTHON) scripts/sweeps.py mismatch

# the ramp bench of the DNL and INL rows beside the same ramp through the whole macro, both on the nominal die at tt
ramp-compare: all
	$(PYTHON) scripts/sweeps.py ramp-compare

# production trim on model dies from a Monte Carlo at each corner, recorded in doc/trim_spread.md
TRIM_SPREAD_RUN ?= build/trim_spread/main
trim-spread: all
	$(PYTHON) scripts/trim_spread.py --out $(TRIM_SPREAD_RUN) -j 3

# Main job: the code sequence at tt with equal supplies, and a plot of its output. Without the --at
# values, signoff sim also runs every supply and temperature that the split-supply rows name.
FUNCTION_RUN := build/signoff/sadtrim.sim.function/spec/function/tt_dvdd_1.8_temp_27.0_vdd_1.8
run: all
	signoff sim signoff/sadtrim.toml function --corner tt --at dvdd=1.8 --at vdd=1.8 --at temp=27
	$(PYTHON) -m sadtrim.plot $(FUNCTION_RUN)/function.txt 1.8 doc/function_tt.png

clean:
	rm -rf build
