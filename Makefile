# ============================================================================
# Makefile   Build and check the eskbq6 filter
# ============================================================================

CELLS    := opamp bias clkgen bqa_array bqb_array bqc_array sk_network
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists ratios test signoff response rz_compare plots clean

all: netlists

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
# xschem can exit 0 without writing a netlist, so the result is checked for
# its .subckt line.

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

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

signoff: netlists
	signoff run signoff/eskbq6.toml

response: netlists
	signoff sim signoff/eskbq6.toml response --corner tt --at fclk=2e5
	signoff sim signoff/eskbq6.toml response --corner tt --at fclk=2e6

# Loop bench with the triode, fixed and no Rz, each in a patched copy under
# build/rz_compare. Eighteen loop runs, about 100 minutes on one core.
rz_compare:
	scripts/rz_compare $(VARIANTS)

# The plots need matplotlib and a finished sign-off run.
plots:
	$(PYTHON) python/plots.py

clean:
	rm -rf build
