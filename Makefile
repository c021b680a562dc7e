BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
INSTALLED := $(VENV)/installed
BUILD := build
LAYOUTS := $(BUILD)/gds/built
SOURCES := $(shell find piers -name '*.py')
CONFIGS := signoff/primitives.toml signoff/sar_adc.toml signoff/corners_skew.toml
RING_CELLS ?= diff_pair diff_pair_w1p29_l0p13_nf2 diff_pair_w2_l1_nf4_cc diff_pair_w8_l0p35_nf12_cc strongarm strongarm_nf4_t2 strongarm_w2_l1_nf2

# Bench commands under signoff call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all layouts check test signoff pending lock clean check-guard-rings check-wide-space check-trnoise mc

all: layouts

# PYTHON ENVIRONMENT
# The system's site packages carry the klayout module. An empty HOME leaves pip no cache folder, so it uses none.
$(INSTALLED): pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q -e ".[test]" </dev/null
	touch $@

layouts: $(LAYOUTS)

# piers/build.py names every cell
$(LAYOUTS): $(SOURCES) $(INSTALLED)
	$(PYTHON) -m piers.build $(BUILD)/gds
	touch $@

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# Every configuration runs and the pending list is printed even when one fails.
check: test all check-guard-rings check-wide-space check-trnoise
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

check-guard-rings: $(LAYOUTS)
	@test -n "$(strip $(RING_CELLS))" || { echo "check-guard-rings: RING_CELLS names no cell" >&2; exit 1; }
	@status=0; for cell in $(RING_CELLS); do \
	$(PYTHON) -m piers.checks.guard_rings $(BUILD)/gds/$$cell.gds netlists/$$cell.spice $$cell || status=1; \
	done; exit $$status

# Space beside wide metal lines on every layout, where the kit's deck misses a wide line beside another
check-wide-space: $(LAYOUTS)
	$(PYTHON) -m piers.checks.wide_space $(wildcard $(BUILD)/gds/*.gds)

# S-curve of the comparator with a noise source across every transistor, at tt and the worst .noise corner
check-trnoise: $(INSTALLED)
	$(PYTHON) -m piers.bench.trnoise --folder $(BUILD)/trnoise

# More mismatch samples of the linearity bench on the extracted sar_core, outside CI
SAMPLES ?= 200
mc: all
	@test "$(SAMPLES)" -ge 2 2>/dev/null || { echo "mc: SAMPLES must be a whole number of 2 or more, not '$(SAMPLES)'" >&2; exit 1; }
	signoff sim signoff/sar_adc.toml linearity --samples $(SAMPLES)

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: open rows"
	@cat signoff/pending

# Copies the specification's locked files; the project's pending list is kept.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
