# ============================================================================
# python.mk  Recordings, Python tests and the search study
# ============================================================================

RECORD    := $(PYTHON) -m godrate.recording
CASE_DIR  := tests/cases
STUDY_DIR := build/study
STUDY_RECORDINGS ?= 300

LINEARITY_RATES := 20 50 150 200
CASES := $(CASE_DIR)/periodic_100.spice \
         $(LINEARITY_RATES:%=$(CASE_DIR)/periodic_%.spice) \
         $(CASE_DIR)/last_step.spice $(CASE_DIR)/last_step_search.spice

.PHONY: cases study

# ----------------------------------------------------------------------------
# Recordings for the benches
# ----------------------------------------------------------------------------

cases: $(CASES)

$(CASE_DIR)/periodic_100.spice: godrate/recording.py
	$(RECORD) periodic --rate 100 --duration 1.5 --out $@

$(LINEARITY_RATES:%=$(CASE_DIR)/periodic_%.spice): $(CASE_DIR)/periodic_%.spice: godrate/recording.py
	$(RECORD) periodic --rate $* --duration 1.5 --out $@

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
