PYTHON ?= python3
BUILD := build
CELLS := cc_cap_array_4b cc_cap_array_10b
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES := $(shell find piers -name '*.py')
CONFIGS := signoff/primitives.toml signoff/sar_adc.toml

.PHONY: all layouts check test signoff pending lock clean

all: layouts

layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m piers.build $(BUILD)/gds $*

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs and the pending list is printed even when one fails.
check: test all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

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
