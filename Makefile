CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

# xschem can exit 1 without a netlist when HOME has no .xschem, so it runs in
# a private home. Runs started in the same second would share an undo file on
# disk, so undo is kept in memory.
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory' --command exit_on_missing_symbol

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(NETLISTS) layout model

# BEHAVIOURAL MODEL
.PHONY: model
model: build/model/pa_driver.osdi

build/model/pa_driver.osdi: model/pa_driver.va
	@mkdir -p $(@D)
	@echo "openvaf $< -> $@"
	@openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log >&2; rm -f $@; exit 1; }

# NETLISTS
build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	@echo "xschem $< -> $@"
	@$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $< </dev/null \
		|| { echo "$<: xschem failed or a symbol is missing" >&2; exit 1; }
	@test -s $@ || { echo "$@: no netlist" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; exit 1; }

clean:
	rm -rf build

# TESTS AND SIGN-OFF
# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR; OPEN and PASS exit 0.
.PHONY: test pytest signoff
test: pytest signoff

# The probe test reads the extracted netlists of the drawn cells.
pytest: all
	signoff extract signoff/pa.toml
	python3 -m pytest -q tests

# Every configuration in signoff/ runs whole, and the target fails if any of them fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# SWEEPS OUTSIDE CI
# Each target runs signoff sim on sweeps/pa_sweeps.toml (prelayout on sweeps/pa_prelayout.toml) and records its
# table in doc/sweeps.rst, failures too.
SWEEP_JOBS ?= 3
SAMPLES ?= 300
SWEEP_OPTIONS ?=            # --schematic simulates the schematics where a layout exists
SWEEP := python3 sweeps/sweep.py --jobs $(SWEEP_JOBS) $(SWEEP_OPTIONS)

.PHONY: p1db-tt deepdrive updown mismatch crossings datasheet-extracted datasheet-schematic datasheet-model twotone
p1db-tt deepdrive updown crossings datasheet-extracted datasheet-schematic datasheet-model twotone: all
	$(SWEEP) $@

# Each model bench run starts three ngspice jobs of its own, so one run at a time by default.
MODEL_SUPPLY_JOBS ?= 1
.PHONY: model-supply
model-supply: all
	python3 sweeps/sweep.py --jobs $(MODEL_SUPPLY_JOBS) $(SWEEP_OPTIONS) $@

mismatch: all
	$(SWEEP) --samples $(SAMPLES) $@

# sparam on the drawn core's extraction with pre_layout=1 on every MOS, from sweeps/pa_prelayout.toml. The
# replacement must reach every extracted MOS, or the run would mix the two models.
.PHONY: prelayout
prelayout: all
	signoff extract signoff/pa.toml
	@mkdir -p build/prelayout
	@for cell in $(LAYOUTS); do \
		sed 's/pre_layout=0/pre_layout=1/' build/extracted/$$cell.spice >build/prelayout/$$cell.spice; \
		mos=$$(grep -ci ' sg13_hv_[np]mos ' build/prelayout/$$cell.spice); \
		set=$$(grep -ci ' sg13_hv_[np]mos .*pre_layout=1' build/prelayout/$$cell.spice); \
		test "$$mos" = "$$set" || { echo "build/prelayout/$$cell.spice: $$set of $$mos MOS with pre_layout=1" >&2; exit 1; }; \
	done
	$(SWEEP) $@

# DELIVERED MODEL CARDS
# The model bench runs at every corner on the extracted core, and each corner's fitted card is copied into
# model/cards with the command and commit that made it. The cards are committed.
MODEL_CARD_JOBS ?= 3

.PHONY: model-cards
model-cards: all
	signoff extract signoff/pa.toml
	python3 model/cards/write_cards.py --jobs $(MODEL_CARD_JOBS)

# DATASHEET
# The plots and the table read the runs of make datasheet-extracted, datasheet-schematic and mismatch, and never
# start them, so a missing run stops them with its name.
.PHONY: plots datasheet-table
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib numpy
	python3 plots/plots.py
	python3 plots/table.py

datasheet-table:
	python3 plots/table.py

# LAYOUT
# Magic reads the kit's devices read-only, and prints Tcl errors without failing, so its log is checked.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: layout png
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/devices.py
	@mkdir -p $(@D)
	@rm -f $@
	@echo "magic $< -> $@"
	@$(MAGIC) $< </dev/null >$(@D)/$*.log 2>&1 || { tail $(@D)/$*.log >&2; exit 1; }
	@! grep -q '^Error' $(@D)/$*.log || { grep '^Error' $(@D)/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: no GDS" >&2; exit 1; }

# The committed PNG of each layout is made from its GDS
png: $(LAYOUTS:%=layout/%.png)

layout/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
