PYTHON ?= python3
BUILD ?= build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views sizing check-layout check-original klayout-lvs signoff test study plots clean

all: views

$(BUILD)/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	mkdir -p $(BUILD)
	touch $@

views: $(BUILD)/installed
	$(PYTHON) -m sahmir.build --build $(BUILD)

sizing: $(BUILD)/installed
	$(PYTHON) -m sahmir.sizing.bdrc --build $(BUILD)
	$(PYTHON) -m sahmir.sizing.window --build $(BUILD)

check-layout: views
	$(PYTHON) -m sahmir.checks $(BUILD)/gds/*.gds

check-original: views
	$(PYTHON) -m sahmir.checks.original $(BUILD)/gds/*.gds

klayout-lvs: views
	$(PYTHON) -m sahmir.checks.klayout_lvs --build $(BUILD)

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

study: $(BUILD)/installed
	$(PYTHON) -m sahmir.build --build $(BUILD) bdrc
	$(PYTHON) -m sahmir.study --build $(BUILD)

plots: $(BUILD)/installed
	$(PYTHON) -m sahmir.plots --build $(BUILD) --output doc/plots

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	$(PYTHON) -m pytest

clean:
	rm -rf $(BUILD)
