# ============================================================================
# rate_offset.mk  Rate-path offset over 30 mismatch samples at slow_cold
# ============================================================================

RATE_OFFSET_SC  := build/rate_offset_slow_cold
RATE_OFFSET_JOBS ?= 2

.PHONY: rate-offset-slow-cold

# The division cascodes carry offset at slow_cold that the typical row does
# not see. The figure is the rate_offset row of signoff's own table (named
# there by its description), kept beside the run folder, since --out
# empties that folder first.
rate-offset-slow-cold: netlists layout
	@mkdir -p build
	signoff sim signoff/godrate.toml rate_offset --corner slow_cold --samples 30 \
	  -j $(RATE_OFFSET_JOBS) --out $(RATE_OFFSET_SC); status=$$?; \
	{ echo "rate_offset at slow_cold, 30 samples (signoff sim, $$(date -u +%F))"; \
	  head -2 $(RATE_OFFSET_SC)/spec/table.md; \
	  grep -F '| Rate-path offset' $(RATE_OFFSET_SC)/spec/table.md || echo "no rate_offset row in the table"; \
	} > $(RATE_OFFSET_SC).txt; \
	cat $(RATE_OFFSET_SC).txt; exit $$status
