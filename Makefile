# Builds every view of the driver from the sizing code; `make views` refreshes the committed copies.
PYTHON ?= python3
TATS = PYTHONPATH=src $(PYTHON) -m tats.cli
SOURCES = $(shell find src -name '*.py') src/tats/npn13g2.csv signoff/ldd.limits.toml

CELLS = ldd_out swing_ref cml_buf
NETLISTS = $(CELLS:%=build/netlists/%.spice)
GDS = $(CELLS:%=build/gds/%.gds)
LEFS = $(CELLS:%=build/lef/%.lef)
BENCHES = build/benches/imod.sp build/benches/headroom.sp build/benches/breakdown.sp build/benches/breakdown_static.sp \
	build/benches/eye.sp \
	build/benches/reference_load.inc
BENCHES += build/benches/laser.inc build/benches/laser.sp build/benches/swing.sp build/benches/startup.sp

DEPENDENCIES = "klayout>=0.30" "numpy>=1.26" "pytest>=7" "pytest-xdist>=3" "matplotlib>=3.6"
STAMP = build/dependencies.stamp

# A layout that fails its current-density or IR-drop check leaves no GDS behind.
.DELETE_ON_ERROR:

.PHONY: all views test signoff clean

all: $(NETLISTS) $(BENCHES) $(GDS) $(LEFS)

$(STAMP):
	$(PYTHON) -c "import klayout.db, numpy, pytest, xdist, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet $(DEPENDENCIES)
	mkdir -p build && touch $@

$(NETLISTS) &: $(SOURCES) | $(STAMP)
	$(TATS) netlist

# Benches and layout follow the netlist, whose step refuses a design that breaks the cascode bound or the static check.
$(BENCHES) &: $(NETLISTS) $(SOURCES) | $(STAMP)
	$(TATS) benches

$(GDS) &: $(NETLISTS) $(SOURCES) | $(STAMP)
	$(TATS) layout

$(LEFS) &: $(GDS)
	$(TATS) lef

views: all
	cp $(NETLISTS) build/netlists/cml_levels.csv netlists/
	cp $(LEFS) lef/
	cp $(BENCHES) benches/

# one pytest worker a core; every ngspice run that the tests start keeps to one thread
JOBS ?= $(shell nproc)

test: | $(STAMP)
	$(PYTHON) -m pytest -n $(JOBS)

signoff: all
	signoff run signoff/ldd.toml

clean:
	rm -rf build
