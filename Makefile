PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/primitives.toml signoff/pfd_cp.toml
SIGNOFF_RUNS = $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
JOBS ?= 2
SAMPLES ?= 40
REQUIREMENTS = $(BUILD)/.requirements

.PHONY: all views schematic netlist opcheck follower records overlap split budget tolerance mc mc-deadzone signoff $(SIGNOFF_RUNS) rings implants unit test clean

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
	$(PYTHON) -m designs.pfd_cp.sizing $(BUILD) --jobs $(JOBS)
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

# the dummy-node driver's tracking error, output resistance and random offset
follower: schematic
	$(PYTHON) -m designs.pfd_cp.follower $(BUILD) --jobs $(JOBS)

# the split of the zero-error charge: the block's switch-gate waveforms replayed on the pump alone
split: schematic
	$(PYTHON) -m designs.pfd_cp.split $(BUILD) --jobs $(JOBS)

# the zero-error charge budget term by term, from the last signoff run, the split and the driver
budget: split
	$(PYTHON) -m designs.pfd_cp.budget $(BUILD)

# the committed records, from a build whose checks passed; the budget needs a signoff run first
records: opcheck overlap follower split budget
	cp $(BUILD)/pfd_cp/sizing.md doc/pfd_cp-sizing.md
	cp $(BUILD)/pfd_cp/operating-point.md doc/pfd_cp-operating-point.md
	cp $(BUILD)/pfd_cp/overlap.md doc/pfd_cp-overlap.md
	cp $(BUILD)/pfd_cp/follower.md doc/pfd_cp-follower.md
	cp $(BUILD)/pfd_cp/split.md doc/pfd_cp-split.md
	cp $(BUILD)/pfd_cp/budget.md doc/pfd_cp-budget.md

# the reset-overlap study: least pulse through the drivers, skew, gain against reset delay
overlap: schematic
	$(PYTHON) -m designs.pfd_cp.overlap $(BUILD) --jobs $(JOBS)

# the dead-zone deck at tt 1.2 V and ff -40 C 1.3 V with the configuration's tolerances and
# with every tolerance ten times tighter, outside CI
TOLERANCE_POINTS = tt:1.2 ff:1.3
tolerance: schematic
	@for point in $(TOLERANCE_POINTS); do \
		corner=$${point%%:*}; vdd=$${point#*:}; \
		for config in pfd_cp pfd_cp-tolerance; do \
			signoff sim signoff/$$config.toml deadzone --corner $$corner --at vdd=$$vdd \
				--out $(BUILD)/signoff/$$config.$$corner-$$vdd || exit 1; \
		done; \
	done

# the Monte Carlo bench with SAMPLES samples, outside CI
mc: schematic
	signoff sim signoff/pfd_cp.toml pump_mc --samples $(SAMPLES)

# the dead-zone bench over mismatch at tt and 1.2 V, outside CI
mc-deadzone: schematic
	signoff sim signoff/pfd_cp.toml deadzone --corner tt --at vdd=1.2 --samples $(SAMPLES) \
		--out $(BUILD)/signoff/pfd_cp.mc-deadzone

# One sign-off run for each configuration; signoff exits 0 on PASS and OPEN, 1 on FAIL. The runs
# go side by side, and beside the unit tests in `make test`, so that the two cores of CI stay
# busy while one run waits on its last benches.
$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

# the ring check on every ringed instance of the sweep
rings: views
	@test -s $(BUILD)/rings.txt || { echo "no ringed instance listed in $(BUILD)/rings.txt" >&2; exit 1; }
	@status=0; while read -r gds nets supply; do \
		echo "== ring check $$gds"; \
		$(PYTHON) -m bakeplate.ringcheck "$$gds" --nets "$$nets" --supply "$$supply" || status=1; \
	done < $(BUILD)/rings.txt; exit $$status

# the implant check on every instance of the sweep
implants: views
	@test -s $(BUILD)/layouts.txt || { echo "no layout listed in $(BUILD)/layouts.txt" >&2; exit 1; }
	xargs $(PYTHON) -m bakeplate.implantcheck < $(BUILD)/layouts.txt

signoff: views schematic
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) -O $(SIGNOFF_RUNS)

# pytest keeps no cache and Python no bytecode in the source tree, and its folders under build/
unit:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=$(BUILD)/pytest tests

test: rings implants opcheck
	@$(MAKE) --no-print-directory -j $(words unit $(SIGNOFF_RUNS)) -O unit $(SIGNOFF_RUNS)

clean:
	rm -rf $(BUILD)
