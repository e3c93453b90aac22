# ============================================================================
# model.mk  Verilog-A model of the channel, compiled by OpenVAF
# ============================================================================

MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI    := $(MODEL_SOURCES:model/%.va=build/model/%.osdi)

.PHONY: model
model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/$*.log 2>&1 || { cat build/model/$*.log; rm -f $@; exit 1; }
