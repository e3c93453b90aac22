# ============================================================================
# Makefile  Build and run the godrate channel
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON  ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists channel test signoff
all: netlists cosim cases layout model

# Whole channel on transistors at the typical corner
channel: netlists cosim cases layout
	signoff sim signoff/godrate.toml channel --corner typical

# Install what the tests import, then run them
test:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim cases layout
	signoff run signoff/godrate.toml

netlists: $(NETLISTS)

# xschem can exit without a netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }

-include mk/*.mk
