# ============================================================================
# python.mk  Recordings, Python tests and the search study
# ============================================================================

RECORD    := $(PYTHON) -m godrate.recording
CASE_DIR  := tests/cases
STUDY_DIR := build/study
STUDY_RECORDINGS ?= 300

LINEARITY_RATES := 20 50 100 150 200
CASES := $(CASE_DIR)/periodic_100.spice $(CASE_DIR)/channel_100.spice \
         $(LINEARITY_RATES:%=$(CASE_DIR)/linearity_%.spice) \
         $(CASE_DIR)/last_step.spice $(CASE_DIR)/last_step_search.spice

.PHONY: cases study

# ----------------------------------------------------------------------------
# Recordings for the benches
# ----------------------------------------------------------------------------

cases: $(CASES)

$(CASE_DIR)/periodic_100.spice: godrate/recording.py
	$(RECORD) periodic --rate 100 --duration 1.5 --out $@

# Spikes only where a bench uses them: a PWL source puts its breakpoints in
# the transient whether or not a gate passes its output, and a gated 100/s
# template took 64 of the 114 time points in each quiet 10 ms of the channel.
$(CASE_DIR)/channel_100.spice: godrate/recording.py
	$(RECORD) periodic --rate 100 --duration 1.5 --start 0.35 --out $@

# Linearity windows: 20/s from 0.3 s, then 50, 100, 150 and 200/s for 0.16 s each
LINEARITY_WINDOW_20  := --start 0.3 --stop 0.6
LINEARITY_WINDOW_50  := --start 0.6 --stop 0.76
LINEARITY_WINDOW_100 := --start 0.76 --stop 0.92
LINEARITY_WINDOW_150 := --start 0.92 --stop 1.08
LINEARITY_WINDOW_200 := --start 1.08

# The windows above live in this file, so a change to them remakes the cases
$(LINEARITY_RATES:%=$(CASE_DIR)/linearity_%.spice): $(CASE_DIR)/linearity_%.spice: godrate/recording.py mk/python.mk
	$(RECORD) periodic --rate $* --duration 1.5 $(LINEARITY_WINDOW_$*) --out $@

$(CASE_DIR)/last_step.spice: godrate/recording.py
	$(RECORD) last_step --duration 2.5 --out $@

# Make a template long enough for the model's full search, 0.65 s of
# lockout and 28.12 s of search, beside the short one for transistors.
$(CASE_DIR)/last_step_search.spice: godrate/recording.py
	$(RECORD) last_step --duration 30 --out $@

# ----------------------------------------------------------------------------
# Tests and study
# ----------------------------------------------------------------------------

study: $(STUDY_DIR)/study.txt

$(STUDY_DIR)/study.txt: godrate/study.py godrate/search.py godrate/recording.py
	$(PYTHON) -m godrate.study --recordings $(STUDY_RECORDINGS) --out $(STUDY_DIR)
