# ============================================================================
# layout.mk  Drawn rate filter: GDS from Magic, plot from KLayout
# ============================================================================

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: build/layout/rate_filter.gds

build/layout/rate_filter.gds: layout/rate_filter.tcl
	@mkdir -p build/layout
	OUT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/rate_filter.log 2>&1
	@grep -q '^rate_filter: ' build/layout/rate_filter.log || { cat build/layout/rate_filter.log; rm -f $@; exit 1; }

layout-png: doc/img/rate_filter_layout.png

doc/img/rate_filter_layout.png: build/layout/rate_filter.gds layout/plot_layout.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/plot_layout.py $< $@
