# ============================================================================
# mk/crossings.mk  Shortest bench of each block at the range crossings
# ============================================================================

CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := pulse filter_step filter_loop turn_loop follower_loop detect_offset dac rate_offset
CROSSING_DIR     := build/crossings
CROSSING_JOBS    ?= 2

.PHONY: crossings

# Two samples for the mismatch rows (signoff sim takes 0, or 2 or more); a
# failed run is kept in the table
crossings: netlists cosim cases layout
	@rm -rf $(CROSSING_DIR) && mkdir -p $(CROSSING_DIR)
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench \
	    --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) --samples 2 \
	    -j $(CROSSING_JOBS) --out $(CROSSING_DIR)/$$bench \
	    >$(CROSSING_DIR)/$$bench.log 2>&1 || echo "$$bench: signoff sim failed" >>$(CROSSING_DIR)/failures.txt; \
	done
	$(PYTHON) crossings/table.py $(CROSSING_DIR) $(CROSSING_BENCHES) | tee $(CROSSING_DIR)/table.txt

comma := ,
space := $(empty) $(empty)
