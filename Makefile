# ============================================================================
# Makefile   Build and check the eskbq6 filter
# ============================================================================

CELLS    := opamp bias clkgen bqa_array bqb_array bqc_array sk_network
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists ratios test signoff response rz_compare plots crossings clean layout layout-png \
        model_sweep model_mismatch noise range_switch_full

all: netlists layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
# xschem can exit 0 without writing a netlist, so the result is checked for
# its .subckt line.

netlists: $(NETLISTS) build/logic/range_ctrl.vvp build/netlist/stdcell_buffers.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Range-control logic for d_cosim
# ----------------------------------------------------------------------------
# The top netlist runs range_ctrl in Icarus inside ngspice, so the compiled
# logic is built with the leaf netlists.

build/logic/range_ctrl.vvp: rtl/range_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# The kit's buffer that takes each logic line into the core, copied from the
# kit's standard-cell netlist at build time
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELLS      := sg13g2_buf_1

build/netlist/stdcell_buffers.spice: $(STDCELL_SPICE)
	@mkdir -p build/netlist
	awk -v cells=" $(STDCELLS) " '/^\.subckt / { keep = index(cells, " " $$2 " ") > 0 } \
	  keep { print } /^\.ends/ { keep = 0 }' $< > $@
	@for cell in $(STDCELLS); do \
	  grep -q "^\.subckt $$cell " $@ || { echo "no subcircuit $$cell in $<"; rm -f $@; exit 1; }; done

# ----------------------------------------------------------------------------
# Drawn biquad C
# ----------------------------------------------------------------------------
# The drawn cell's leaves are copies of the schematics without their wire
# loads, which the extraction replaces. Every other user of these leaves keeps
# the schematics with their wire loads.

MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN_LEAVES := build/netlist/opamp_drawn.spice build/netlist/bqc_array_drawn.spice

build/netlist/%_drawn.spice: build/netlist/%.spice xschem/%.sch scripts/strip_wire_loads.py
	$(PYTHON) scripts/strip_wire_loads.py xschem/$*.sch $< $@

build/netlist/biquad_c_cell.spice: netlist/biquad_c_cell.sp $(DRAWN_LEAVES)
	cat $^ > $@

layout: build/layout/biquad_c_cell.gds build/netlist/biquad_c_cell.spice

build/layout/biquad_c_cell.gds: layout/biquad_c_cell.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^cell extent' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }

layout-png: build/layout/biquad_c_cell.gds
	$(KLAYOUT_PY) scripts/layout_png.py $< doc/biquad_c_layout.png

# ----------------------------------------------------------------------------
# Capacitor ratios
# ----------------------------------------------------------------------------

ratios:
	$(PYTHON) python/filter_design.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/eskbq6.toml

# Both ranges run at once, one ngspice process each. Without --at, each row
# is judged only in the ranges that it names.
response: netlists layout
	signoff sim signoff/eskbq6.toml response --corner tt -j 2

# ----------------------------------------------------------------------------
# Corner crossings
# ----------------------------------------------------------------------------
# Each block bench runs its crossings one after another in its own folder,
# so make -j2 crossings runs two benches at once and never one bench twice.

CROSSINGS      := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
BLOCK_BENCHES  := opamp_loop opamp_settle bias_levels clkgen_phases \
                  array_charge postfilter_swing
AT_clkgen_phases    := --at fclk=2e6
AT_array_charge     := --at fclk=2e6
AT_postfilter_swing := --at quarter=0,1

crossings: $(BLOCK_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: netlists FORCE
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $* --corner $(CROSSINGS) $(AT_$*) -j 1 \
	  --out build/crossings/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@
	@cat $@

FORCE:

# The whole range switch on transistors with the logic in the run: settled
# rising after reset, range_hi low at period 540 and high at 600, and 512
# periods until settled rises again. 1180 periods, 25 to 45 minutes on one
# core.
range_switch_full: netlists layout
	signoff sim signoff/eskbq6.toml range_switch_full --corner tt -j 1 --out build/range_switch_full

# Loop bench with the triode, fixed and no Rz, each in a patched copy under
# build/rz_compare, every opamp from its schematic. Eighteen loop runs of
# under a minute each.
rz_compare:
	scripts/rz_compare $(VARIANTS)

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model's magnitude response from fc/10 to 10 fc at tt in both ranges,
# characterised without mismatch, and its gain at fc over 300 mismatch
# samples in both ranges (600 characterisations of about 25 s each).

model_sweep: netlists layout
	signoff sim signoff/eskbq6.toml model_sweep --corner tt --at fclk=2e5,2e6 -j 2 \
	  --out build/model/sweep
	@for f in 200000.0 2000000.0; do \
	  cp build/model/sweep/spec/model_sweep/tt_fclk_$$f/model_response.csv \
	    build/model/response_fclk_$$f.csv || exit 1; done

model_mismatch: netlists layout
	signoff sim signoff/eskbq6.toml model --corner tt --samples 300 --at fclk=2e5,2e6 -j 3 \
	  --out build/model/mismatch

# Output noise estimate at tt in both ranges, from .noise of the opamp and
# the post-filter and the capacitors' kT/C.
noise: netlists
	signoff sim signoff/eskbq6.toml noise --corner tt --at quarter=0,1 -j 2 --out build/noise
	$(PYTHON) python/noise_estimate.py build/noise/spec/noise/tt_quarter_*/run.log

# The plots need matplotlib and a finished sign-off run.
plots:
	$(PYTHON) python/plots.py

clean:
	rm -rf build
