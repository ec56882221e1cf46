PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml
REQUIREMENTS = $(BUILD)/.requirements

.PHONY: all views signoff rings test clean

all: signoff

# Python packages, installed once a build folder
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

views: $(REQUIREMENTS)
	$(PYTHON) -m bakeplate.sweep $(BUILD)

# signoff exits 0 on PASS and OPEN, 1 on FAIL
define run-signoff
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
endef

# the ring check on every ringed instance of the sweep
rings: views
	@test -s $(BUILD)/rings.txt || { echo "no ringed instance listed in $(BUILD)/rings.txt" >&2; exit 1; }
	@status=0; while read -r gds nets; do \
		echo "== ring check $$gds"; \
		$(PYTHON) -m bakeplate.ringcheck $$gds --nets $$nets || status=1; \
	done < $(BUILD)/rings.txt; exit $$status

signoff: views
	$(run-signoff)

test: rings
	$(PYTHON) -m pytest -q tests
	$(run-signoff)

clean:
	rm -rf $(BUILD)
