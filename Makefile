PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml signoff/pfd_cp.toml
JOBS ?= 2
SAMPLES ?= 40
REQUIREMENTS = $(BUILD)/.requirements

.PHONY: all views schematic netlist opcheck records overlap budget mc mc-deadzone signoff rings test clean

all: signoff

# Python packages, installed once a build folder
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

views: $(REQUIREMENTS)
	$(PYTHON) -m bakeplate.sweep $(BUILD)

NETLIST = bash xschem/netlist.sh xschem/pfd_cp.sch $(BUILD)/pfd_cp/sizes.tcl $(BUILD)/spice/pfd_cp.spice

# sizes, the primitives the sheets use, and the block's netlist from the xschem sheets
schematic: views
	$(PYTHON) -m designs.pfd_cp.sizing $(BUILD)
	$(NETLIST)

# the netlist alone, from sizes already built (a planted sheet fault needs no new sizing)
netlist:
	$(NETLIST)

# every source and cascode of the pump against its operating point, at every corner and supply,
# with the benches' [spice] options
opcheck: schematic
	$(PYTHON) -m bakeplate.opcheck $(BUILD)/pfd_cp/assumptions.json --limits signoff/pfd_cp.limits.toml \
		--config signoff/pfd_cp.toml --out $(BUILD)/pfd_cp/opcheck --jobs $(JOBS) \
		--table $(BUILD)/pfd_cp/operating-point.md

# the zero-error charge budget term by term, from the last signoff run and overlap study
budget:
	$(PYTHON) -m designs.pfd_cp.budget $(BUILD)

# the committed records, from a build whose checks passed; the budget needs a signoff run first
records: opcheck overlap budget
	cp $(BUILD)/pfd_cp/sizing.md doc/pfd_cp-sizing.md
	cp $(BUILD)/pfd_cp/operating-point.md doc/pfd_cp-operating-point.md
	cp $(BUILD)/pfd_cp/overlap.md doc/pfd_cp-overlap.md
	cp $(BUILD)/pfd_cp/budget.md doc/pfd_cp-budget.md

# the reset-overlap study: least pulse through the drivers, skew, gain against reset delay
overlap: schematic
	$(PYTHON) -m designs.pfd_cp.overlap $(BUILD) --jobs $(JOBS)

# the Monte Carlo bench with SAMPLES samples, outside CI
mc: schematic
	signoff sim signoff/pfd_cp.toml pump_mc --samples $(SAMPLES)

# the dead-zone bench over mismatch at tt and 1.2 V, outside CI
mc-deadzone: schematic
	signoff sim signoff/pfd_cp.toml deadzone --corner tt --at vdd=1.2 --samples $(SAMPLES) \
		--out $(BUILD)/signoff/pfd_cp.mc-deadzone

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
	@status=0; while read -r gds nets supply; do \
		echo "== ring check $$gds"; \
		$(PYTHON) -m bakeplate.ringcheck "$$gds" --nets "$$nets" --supply "$$supply" || status=1; \
	done < $(BUILD)/rings.txt; exit $$status

signoff: views schematic
	$(run-signoff)

# pytest keeps no cache and Python no bytecode in the source tree
test: rings opcheck
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(run-signoff)

clean:
	rm -rf $(BUILD)
