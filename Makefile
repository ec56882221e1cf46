PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml signoff/pfd_cp.toml
JOBS ?= 2
SAMPLES ?= 40
REQUIREMENTS = $(BUILD)/.requirements

.PHONY: all views schematic opcheck mc signoff rings test clean

all: signoff

# Python packages, installed once a build folder
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

views: $(REQUIREMENTS)
	$(PYTHON) -m bakeplate.sweep $(BUILD)

# sizes, the primitives the sheets use, and the block's netlist from the xschem sheets
schematic: views
	$(PYTHON) -m designs.pfd_cp.sizing $(BUILD)
	cp $(BUILD)/pfd_cp/sizing.md doc/pfd_cp-sizing.md
	bash xschem/netlist.sh xschem/pfd_cp.sch $(BUILD)/pfd_cp/sizes.tcl $(BUILD)/spice/pfd_cp.spice

# every source and cascode of the pump against its operating point, at every corner and supply
opcheck: schematic
	$(PYTHON) -m bakeplate.opcheck $(BUILD)/pfd_cp/assumptions.json --limits signoff/pfd_cp.limits.toml \
		--out $(BUILD)/pfd_cp/opcheck --jobs $(JOBS) --table doc/pfd_cp-operating-point.md

# the Monte Carlo bench with SAMPLES samples, outside CI
mc: schematic
	signoff sim signoff/pfd_cp.toml pump_mc --samples $(SAMPLES)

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

signoff: views schematic
	$(run-signoff)

test: rings opcheck
	$(PYTHON) -m pytest -q tests
	$(run-signoff)

clean:
	rm -rf $(BUILD)
