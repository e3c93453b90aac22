# ============================================================================
# mk/logic.mk  Search logic: lint, synthesis, benches, flow, cosim
# ============================================================================

LOGIC_RTL   := logic/rate_search.sv
COSIM_RTL   := logic/rate_search_cosim.sv $(LOGIC_RTL)
COSIM_DIR   := build/cosim
COSIM_SO    := $(COSIM_DIR)/rate_search_cosim.so

.PHONY: cosim logic logic-lint logic-synth logic-bench logic-reset logic-flow cosim-demo

logic: logic-lint logic-synth logic-bench logic-reset

cosim: $(COSIM_SO)

# vlnggen names the library after a .v argument; with .sv sources it
# writes a hidden '.so', and it exits 0 on failure, so check the file.
$(COSIM_SO): $(COSIM_RTL)
	@rm -rf $(COSIM_DIR)/work && mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice vlnggen -- --top-module rate_search_cosim -Wall \
	  $(addprefix $(CURDIR)/,$(COSIM_RTL)) >../vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/work/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

logic-lint:
	verilator --lint-only -Wall --top-module rate_search $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module rate_search_cosim $(COSIM_RTL)

# Fail on any latch left after synthesis
LOGIC_YOSYS := read_slang $(LOGIC_RTL); synth -top rate_search; check -assert;
LOGIC_YOSYS += select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*;
LOGIC_YOSYS += tee -o build/logic/synth_stat.txt stat

logic-synth:
	@mkdir -p build/logic
	yosys -l build/logic/synth.log -q -p '$(LOGIC_YOSYS)'

logic-bench:
	bash logic/run_tb.sh rate_search_tb failures

logic-reset:
	bash logic/run_tb.sh rate_search_reset_tb unknown_outputs

# Stock OpenROAD flow and corner timing, run files in build/flow
logic-flow:
	bash flow/run_flow.sh

# Hand run of the demonstration deck: fill in $ROOT and vdd, which
# signoff supplies, and load the kit's OSDI models through its .spiceinit.
COSIM_DEMO_DIR := build/cosim/demo

cosim-demo: $(COSIM_SO)
	@rm -rf $(COSIM_DEMO_DIR) && mkdir -p $(COSIM_DEMO_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(COSIM_DEMO_DIR)/
	sed -e 's|\$$ROOT|$(CURDIR)|g' -e '1a .param vdd=1.2' \
	  benches/cosim_demo.sp >$(COSIM_DEMO_DIR)/cosim_demo.sp
	cd $(COSIM_DEMO_DIR) && /usr/bin/time -f 'cpu_s = %U' -o cpu.txt \
	  ngspice -b cosim_demo.sp >cosim_demo.log 2>&1 || { cat cosim_demo.log; exit 1; }
	@! grep -E -i '^error|failed' $(COSIM_DEMO_DIR)/cosim_demo.log
	@grep -E '^[a-z_]+ += ' $(COSIM_DEMO_DIR)/cosim_demo.log; cat $(COSIM_DEMO_DIR)/cpu.txt
