# Nepreg build and checks

CELLS := nepreg_bias nepreg_ea nepreg_comp nepreg_pass nepreg_divider nepreg_cout nepreg_trim
DRAWN := nepreg_ea nepreg_comp nepreg_divider
PYTHON ?= python3
TECH ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS := $(CELLS:%=build/xschem/%.spice)
WIRED := $(CELLS:%=build/wired/%.spice) build/wired/nepreg_wires.spice
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists wired layout typical test pytest signoff check-startup size mismatch300 model-mismatch300 compare pictures schematic-pictures plots datasheet clean
.DELETE_ON_ERROR:

all: wired typical

netlists: $(NETLISTS)
wired: $(WIRED)

# clean netlists, the LVS reference; the check fails on xschem's warnings, a missing symbol
# and an open wire
build/xschem/%.spice: xschem/%.sch nepreg/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m nepreg.netlist $< $@

# netlists with estimated wires, the ones sign-off simulates
build/wired/%.spice: build/xschem/%.spice floorplan/%.fp nepreg/estimate.py
	@mkdir -p $(@D)
	$(PYTHON) -m nepreg.estimate leaf --netlist $< --floorplan floorplan/$*.fp --out $@ --tech $(TECH)

build/wired/nepreg_wires.spice: floorplan/nepreg.fp $(NETLISTS) $(CELLS:%=floorplan/%.fp) nepreg/estimate.py
	@mkdir -p $(@D)
	$(PYTHON) -m nepreg.estimate top --floorplan $< --out $@ --tech $(TECH)

# drawn cells, each script run in a clean folder of its own because Magic reads a stale
# generated cell of the same hashed name in place of generating it
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null \
	  || { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "no GDS from $<"; exit 1; }
	cp build/layout/$*/$*.gds $@

# main bench at the typical corner
typical: wired layout
	signoff sim signoff/nepreg.toml dc --corner tt

# power-up at slow_cold, the corner where only the start-up branch brings the bias up;
# the measurement fails the run and names a dead bias
STARTUP_RUN := build/signoff/nepreg.sim.startup/spec/startup/slow_cold
check-startup: wired layout
	signoff sim signoff/nepreg.toml startup --corner slow_cold || { cat $(STARTUP_RUN)/post.log; exit 1; }

# sizing sweep of the error amplifier, each candidate in its own copy under build/size;
# outside CI, writes doc/sizing.rst
size:
	$(PYTHON) -m nepreg.size $(SIZE_ARGS)

# estimated against extracted wiring of the drawn cells, and the loop on both; outside CI,
# writes doc/extraction.rst and doc/phase_margins.rst
compare: wired layout
	$(PYTHON) -m nepreg.compare

# one picture of each drawn cell for the documentation, with KLayout's Python module
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
pictures: layout
	$(PYTHON_KLAYOUT) -m nepreg.pictures $(DRAWN)

# one picture of each leaf schematic, exported by xschem as SVG and turned into PNG by
# ImageMagick; outside CI, writes doc/schematic_*.png
schematic-pictures:
	$(PYTHON) -m nepreg.schematic_pictures $(CELLS)

# 300 mismatch samples of the dc bench at typical; outside CI, writes doc/mismatch300.rst
mismatch300: wired
	$(PYTHON) -m nepreg.mismatch --samples 300 --doc doc/mismatch300.rst

# datasheet plots from single bench runs at typical under build/plots, from the model bench's
# noise densities and from the 300-sample run of make mismatch300; outside CI, writes
# doc/plot_*.png and doc/plots.rst
PLOTS_NOISE := build/plots/model/spec/model/tt/noise_density.csv
plots: wired layout
	signoff sim signoff/nepreg.toml model --corner tt --out build/plots/model
	$(PYTHON) -m nepreg.plots --noise $(PLOTS_NOISE) $(PLOTS_ARGS)

# the model's mismatch budget at typical against the 300 samples of make mismatch300, which runs
# first only if its run folder is missing; outside CI, writes doc/model_mismatch300.rst
MODEL300 := build/model300
model-mismatch300: wired layout
	test -d build/mismatch300/spec/dc || $(MAKE) mismatch300
	signoff sim signoff/nepreg.toml model --corner tt --out $(MODEL300)
	$(PYTHON) -m nepreg.model --samples 300 --record $(MODEL300)/spec/model/tt build/mismatch300 \
	  doc/model_mismatch300.rst

# tables of doc/datasheet.rst and the README's results from the last sign-off run in build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"...\""; exit 1; }
	$(PYTHON) -m nepreg.datasheet --run "$(RUN)"

pytest:
	$(PYTHON) -m pytest -s -p no:cacheprovider tests

signoff: wired layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
