PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml

.PHONY: all views signoff test clean

all: signoff

views:
	$(PYTHON) -m bakeplate.sweep $(BUILD)

# signoff exits 0 on PASS and OPEN, 1 on FAIL
signoff: views
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: views
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
