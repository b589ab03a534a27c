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

all: $(NETLISTS)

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

pytest: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/pa.toml
