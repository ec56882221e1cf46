PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml

.PHONY: all views signoff test clean

all: signoff

views:
	$(PYTHON) -m bakeplate.sweep $(BUILD)

# signoff exits 0 on PASS and OPEN, 1 on FAIL
define run-signoff
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
endef

signoff: views
	$(run-signoff)

test: views
	$(PYTHON) -m pytest -q tests
	$(run-signoff)

clean:
	rm -rf $(BUILD)
