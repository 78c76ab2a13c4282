# ==============================================================================
# Makefile   GURNA build, benches and tests
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
XSCHEM   ?= xschem
BUILD    := build
CELLS    := gurna_core gurna_cmfb gurna_range gurna_bias
DRAWN    := gurna_core gurna_cmfb gurna_range
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

XSCHEM_RUN = HOME=$${HOME:-/tmp} $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
             --tcl 'set undo_type memory'

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: all netlists layout symbols levels crossings review echo test clean

all: netlists layout

netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

# xschem comments out the top level's .subckt and .ends, so they are restored
# here; an empty netlist or one without its subcircuit fails the build.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	$(XSCHEM_RUN) -o $(abspath $(@D)) -N $*.spice.raw $< > $(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.spice.raw > $@
	grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit" >&2; rm -f $@; exit 1; }
	! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol" >&2; rm -f $@; exit 1; }

symbols:
	@mkdir -p $${HOME:-/tmp}/.xschem
	for cell in $(CELLS); do \
	  rm -f xschem/$$cell.sym; \
	  $(XSCHEM_RUN) --command "make_symbol xschem/$$cell.sch; exit" xschem/$$cell.sch >/dev/null 2>&1; \
	  sed -i -e '0,/^K {type=subcircuit/s//K {type=subcircuit\ngenerator="make symbols, from xschem\/'$$cell'.sch"/' xschem/$$cell.sym; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Each script draws its cell in the current folder and writes CELL.mag and
# CELL.gds; a run that leaves no GDS fails with its log named.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	test -s $@ || { echo "layout of $* was not written, see $(@D)/$*.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Levels bench: thresholds, node levels and margins at every corner
levels: netlists
	$(PYTHON) -m gurna.levels

# Noise split, single devices, constant reference and vcm sweep
review: netlists
	$(PYTHON) -m gurna.review

# Crossings of the ranges, outside CI: levels, then the shortest benches
crossings: netlists
	$(PYTHON) -m gurna.levels --crossings --out $(BUILD)/crossings
	$(PYTHON) -m gurna.crossings --commit $$(git rev-parse --short HEAD)

ECHO_RUN    := $(BUILD)/signoff/gurna.sim.echo/spec/echo/tt
ECHO_WINDOWS = --burst high=2e-6,4e-6 --quiet high=1.2e-6,2e-6 \
               --burst low=7e-6,9e-6 --quiet low=6.2e-6,7e-6

# Main job: the whole channel at typical, sampled gains and a plot
echo: netlists
	signoff sim signoff/gurna.toml echo --corner tt
	$(PYTHON) -m gurna.plot $(ECHO_RUN)/echo.txt --out $(BUILD)/echo_tt.png $(ECHO_WINDOWS)
	@echo "plot written to $(BUILD)/echo_tt.png"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gurna.toml

clean:
	rm -rf $(BUILD)
