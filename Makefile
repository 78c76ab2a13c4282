# ==============================================================================
# Makefile   GURNA build, benches and tests
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
XSCHEM   ?= xschem
BUILD    := build
CELLS    := gurna_core gurna_cmfb gurna_range gurna_bias
DRAWN    := gurna_core gurna_cmfb gurna_range gurna_bias
TILE     := gurna_lna_open
ROUTES   := $(BUILD)/layout/gurna_lna_routes.spice
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := $(BUILD)/packages.stamp
JOBS     ?= 1

XSCHEM_RUN = HOME=$${HOME:-/tmp} $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
             --tcl 'set undo_type memory'

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D)
	touch $@

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: all netlists layout model plots symbols levels crossings review echo sweeps test clean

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
# Behavioural model
# ------------------------------------------------------------------------------

model: $(BUILD)/model/gurna_lna.osdi

$(BUILD)/model/gurna_lna.osdi: model/gurna_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/$(TILE).gds $(BUILD)/tile/$(TILE).spice $(ROUTES)

# Each script draws its cell in the current folder and writes CELL.mag and
# CELL.gds; a run that leaves no GDS fails with its log named.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	test -s $@ || { echo "layout of $* was not written, see $(@D)/$*.log" >&2; exit 1; }

# The tile places the drawn cells from their .mag files in the same folder.
$(BUILD)/layout/$(TILE).gds: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Schematic of the tile for its LVS: the leaf netlists and the open channel
# without its route capacitors
$(BUILD)/tile/$(TILE).spice: spice/gurna_lna.spice $(CELLS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	sed '/^\.end$$/d' $(CELLS:%=$(BUILD)/xschem/%.spice) > $@.tmp
	sed -n '/^\.subckt $(TILE) /,/^\.ends $(TILE)/p' $< | grep -v '^xroutes ' >> $@.tmp
	grep -q '^\.ends $(TILE)' $@.tmp || { echo "spice/gurna_lna.spice has no $(TILE)" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# Route capacitances: the flat tile's capacitance less that of its cells
# extracted alone, written as one subcircuit of capacitors for
# spice/gurna_lna.spice
$(ROUTES): $(BUILD)/layout/$(TILE).gds $(BUILD)/tile/$(TILE).spice layout/routes.tcl gurna/routes.py
	@mkdir -p $(BUILD)/routes
	rm -f $(BUILD)/routes/*.spice
	cd $(BUILD)/routes && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/routes.tcl) < /dev/null > routes.log 2>&1
	for cell in $(TILE) $(DRAWN); do \
	  test -s $(BUILD)/routes/$$cell.spice || { echo "$$cell was not extracted, see $(BUILD)/routes/routes.log" >&2; exit 1; }; \
	done
	$(PYTHON) -m gurna.routes $(BUILD)/routes/$(TILE).spice --schematic $(BUILD)/tile/$(TILE).spice --out $@

# Pictures of the drawn cells and the tile for the datasheet, the tile's with
# its pad and bias corner outlined; the committed PNGs are its output
plots: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done
	$(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/layout/$(TILE).gds doc/layout_$(TILE).png --width 1200 \
	  --marks $(BUILD)/layout/$(TILE).marks --show met4 --show via3

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Levels bench: thresholds, node levels and margins at every corner
levels: netlists $(ROUTES) $(PACKAGES)
	$(PYTHON) -m gurna.levels

# Noise split, single devices, constant reference and vcm sweep
review: netlists $(ROUTES) $(PACKAGES)
	$(PYTHON) -m gurna.review

# Crossings of the ranges, outside CI: levels, then the shortest benches
CROSSING_CORES ?= 2
crossings: netlists layout $(PACKAGES)
	$(PYTHON) -m gurna.levels --crossings --out $(BUILD)/crossings
	$(PYTHON) -m gurna.crossings --cores $(CROSSING_CORES) --commit $$(git rev-parse --short HEAD)

ECHO_RUN    := $(BUILD)/signoff/gurna.sim.echo/spec/echo/tt
ECHO_WINDOWS = --burst high=2e-6,4e-6 --quiet high=1.2e-6,2e-6 \
               --burst low=7e-6,9e-6 --quiet low=6.2e-6,7e-6

# Main job: the whole channel at typical, sampled gains and a plot
echo: netlists layout $(PACKAGES)
	signoff sim signoff/gurna.toml echo --corner tt
	$(PYTHON) -m gurna.plot $(ECHO_RUN)/echo.txt --out $(BUILD)/echo_tt.png --switch 5e-6 $(ECHO_WINDOWS)
	@echo "plot written to $(BUILD)/echo_tt.png"

# Model over amplitude and frequency at every corner, with transistor checkpoints
sweeps: netlists layout model $(PACKAGES)
	$(PYTHON) -m gurna.sweeps --jobs $(JOBS) --commit $$(git rev-parse --short HEAD)

# ------------------------------------------------------------------------------
# Datasheet characterization
# ------------------------------------------------------------------------------
# Outside CI, through characterization/datasheet.toml. Each signoff sim empties
# its folder first, so the mismatch samples of psrr get a folder of their own.

.PHONY: psrr recovery datasheet

DATASHEET      := characterization/datasheet.toml
DATASHEET_JOBS ?= 1
DATASHEET_SIM   = signoff sim $(DATASHEET) -j $(DATASHEET_JOBS)
LOCKED_CORNERS := tt,slow_cold,slow_hot,fast_hot
SIM_RUNS       := $(BUILD)/signoff/datasheet.sim
# The commit is read once, before any target rewrites its tables, so that a
# chain of targets names the tree it started from.
COMMIT         := $(shell git describe --always --dirty --abbrev=7)
VIEWS          := every cell extracted, routes from the tile

PSRR_RUN       := $(SIM_RUNS).psrr/spec/psrr
PSRR_SAMPLES   := $(SIM_RUNS).psrr_mismatch/spec/psrr
RECOVERY_RUN   := $(SIM_RUNS).overload/spec/overload
ECHO3_RUN      := $(SIM_RUNS).overload_echo/spec/overload
ECHO3_CORNERS  := tt_target_0.18,slow_cold_target_0.18,slow_hot_target_0.18,fast_hot_target_0.18
CURVES_RUN     := $(SIM_RUNS).curves/spec/curves
BLANK_RUN      := $(SIM_RUNS).recovery/spec/recovery
OFFSET_RUN     := $(SIM_RUNS).offset/spec/offset
CMLOOP_RUN     := $(SIM_RUNS).cmloop/spec/cmloop/tt

# Supply rejection at the locked corners and on 30 samples at typical. The
# samples' sim exits 1 while the row psrr_mismatch is missed; the table
# below still fails on any run that gave no figure.
psrr: netlists layout $(PACKAGES)
	$(DATASHEET_SIM) psrr --corner $(LOCKED_CORNERS) --samples 0
	-$(DATASHEET_SIM) psrr --corner tt --samples 30 --out $(SIM_RUNS).psrr_mismatch
	$(PYTHON) -m gurna.runs $(PSRR_RUN) $(PSRR_SAMPLES) --corners $(LOCKED_CORNERS) \
	  --worst psrr_high_db=max --worst psrr_high_input_db=min \
	  --worst psrr_low_db=max --worst psrr_low_input_db=min \
	  --rst doc/datasheet_psrr.rst --source "make psrr at commit $(COMMIT), $(VIEWS)"

# Recovery with blank held low, from a 1 Vpp burst and from an echo at three
# times the full input (0.18 Vpp in the high range), at the locked corners
recovery: netlists layout $(PACKAGES)
	$(DATASHEET_SIM) overload --corner $(LOCKED_CORNERS) --samples 0
	$(DATASHEET_SIM) overload --corner $(LOCKED_CORNERS) --samples 0 --at target=0.18 \
	  --out $(SIM_RUNS).overload_echo
	$(PYTHON) -m gurna.runs $(RECOVERY_RUN) --corners $(LOCKED_CORNERS) \
	  --worst recover_5mv_us=max --worst recover_1mv_us=max \
	  --rst doc/datasheet_overload.rst --source "make recovery at commit $(COMMIT), 1 Vpp burst, $(VIEWS)"
	$(PYTHON) -m gurna.runs $(ECHO3_RUN) --corners $(ECHO3_CORNERS) \
	  --worst recover_5mv_us=max --worst recover_1mv_us=max \
	  --rst doc/datasheet_overload_echo.rst \
	  --source "make recovery at commit $(COMMIT), 0.18 Vpp echo, $(VIEWS)"

# Typical curves into doc/datasheet_*.png
datasheet: psrr recovery echo
	$(DATASHEET_SIM) curves --corner $(LOCKED_CORNERS) --samples 0
	$(DATASHEET_SIM) recovery --corner $(LOCKED_CORNERS) --samples 0
	$(DATASHEET_SIM) offset --corner tt
	$(DATASHEET_SIM) cmloop --corner tt --samples 0
	$(PYTHON) -m gurna.figures --out doc --commit $(COMMIT) \
	  --curves $(CURVES_RUN) --psrr $(PSRR_RUN) --recovery $(RECOVERY_RUN) --blank $(BLANK_RUN) \
	  --offset $(OFFSET_RUN) --echo $(BUILD)/echo_tt.png $(ECHO_RUN) --cmloop $(CMLOOP_RUN)

# Tables of the datasheet from a finished sign-off run (make test or .ci/run)
# and make crossings; RUN names the run as the tables cite it.
.PHONY: tables
# SIGNOFF_BUILD may name the build/signoff folder of another checkout, such
# as a clean clone that ran .ci/run.
SIGNOFF_BUILD ?= $(BUILD)/signoff
SIGNOFF_RUN   := $(SIGNOFF_BUILD)/gurna/spec

tables: $(PACKAGES)
	@test -n "$(RUN)" || { echo "make tables needs RUN, the name of the sign-off run" >&2; exit 1; }
	$(PYTHON) -m gurna.datasheet --runs $(SIGNOFF_RUN) --reports $(SIGNOFF_BUILD) --run "$(RUN)"
	$(PYTHON) -m gurna.runs $(SIGNOFF_RUN)/recovery --corners $(LOCKED_CORNERS) \
	  --worst blank_us=max --worst pin_residual_mv=abs --worst pedestal_mv=abs \
	  --rst doc/datasheet_blank.rst --source "$(RUN)"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration is run even after one fails, and any failure fails the test.
# signoff runs as many simulations at once as the machine has cores.
SIGNOFF_JOBS ?= $(shell nproc)

test: netlists layout model $(PACKAGES)
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
