# Builds every view of the driver from the sizing code; `make views` refreshes the committed copies.
PYTHON ?= python3
TATS = PYTHONPATH=src $(PYTHON) -m tats.cli
SOURCES = $(shell find src -name '*.py') signoff/ldd.limits.toml

CELLS = ldd_out
NETLISTS = $(CELLS:%=build/netlists/%.spice)
GDS = $(CELLS:%=build/gds/%.gds)
LEFS = $(CELLS:%=build/lef/%.lef)
BENCHES = build/benches/imod.sp build/benches/headroom.sp

.PHONY: all views test signoff clean

all: $(NETLISTS) $(BENCHES) $(GDS) $(LEFS)

build/netlists/%.spice: $(SOURCES)
	$(TATS) netlist

$(BENCHES) &: $(SOURCES)
	$(TATS) benches

build/gds/%.gds: $(SOURCES)
	$(TATS) layout

build/lef/%.lef: build/gds/%.gds
	$(TATS) lef

views: all
	cp $(NETLISTS) netlists/
	cp $(LEFS) lef/
	cp $(BENCHES) benches/

test:
	$(PYTHON) -m pytest

signoff: all
	signoff run signoff/ldd.toml

clean:
	rm -rf build
