# Tobrin build and checks. Run from the project root.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all build python layout varactor-drc test pytest signoff loop sim crossings loop-crossings pending clean

all: build

# BUILD
build: python layout

# The packages are pinned in requirements.txt, which .ci/run installs from as well.
python:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --no-deps -e .

# DRAWN OSCILLATOR CORE (GDS from the device generators; never committed)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/vco_core.gds
LAYOUT_SPICE := build/layout/vco_core.spice

layout: $(LAYOUT_GDS) $(LAYOUT_SPICE) doc/plots/vco_core_layout.png

$(LAYOUT_GDS): layout/vco_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: $@ was not written"; exit 1; }

# Magic's extraction with the parallel fingers joined, which the benches simulate
$(LAYOUT_SPICE): $(LAYOUT_GDS) layout/extract.tcl layout/merge.py analog/vco_core.spice
	rm -f $@ build/layout/vco_core.ext.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/vco_core.ext.spice || { tail -20 build/layout/extract.log; echo "layout: extraction failed"; exit 1; }
	$(PYTHON) layout/merge.py build/layout/vco_core.ext.spice analog/vco_core.spice vco_core $@

doc/plots/vco_core_layout.png: $(LAYOUT_GDS) layout/plot.py
	$(PYTHON) layout/plot.py $< $@ 1400 1200

# EVIDENCE FOR THE LICON.16 TOOL ROW (outside CI)
# Magic's full rules on lone generated varactors, and the kit's sky130A.lydrc with its front-end
# rules switched on over the drawn core; both reports land in build/varactor_drc/.
LYDRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc

varactor-drc: $(LAYOUT_GDS)
	@mkdir -p build/varactor_drc
	cd build/varactor_drc && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/varactor_drc.tcl < /dev/null > magic.log 2>&1
	grep '^varactor ' build/varactor_drc/magic.log
	sed -e 's/^FEOL    = false/FEOL    = true/' -e 's/^BEOL    = true/BEOL    = false/' -e 's/^OFFGRID = true/OFFGRID = false/' $(LYDRC) > build/varactor_drc/front_end.lydrc
	klayout -b -rd input=$(abspath $(LAYOUT_GDS)) -rd report=$(abspath build/varactor_drc/core_front_end.lyrdb) -r build/varactor_drc/front_end.lydrc > build/varactor_drc/klayout.log 2>&1
	grep -o "<category>[^<]*</category>" build/varactor_drc/core_front_end.lyrdb | sort | uniq -c

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# ONE BENCH AT ONE CORNER
loop: build
	signoff sim signoff/tobrin.toml loop --corner $(CORNER)

sim: build
	signoff sim signoff/tobrin.toml $(BENCH) --corner $(CORNER)

# CORNER CROSSINGS (outside CI, recorded in doc/notes/corner_crossings.md)
# The passives crossings need their own res and cap corners, which crossings/passives.toml adds.
CROSSING_BENCHES := bias ss_buffer buffer vco_start tuning divider fll spur model
PASSIVES := crossings/passives.toml

crossings: build
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/tobrin.toml $$bench --corner slow --at temp=-40 --out build/crossings/$$bench-slow-cold || status=1; \
	  signoff sim signoff/tobrin.toml $$bench --corner fast --at temp=125 --at vdd=1.71 --out build/crossings/$$bench-fast-hot-low || status=1; \
	  for corner in slow_passives_low fast_passives_high; do \
	    signoff sim $(PASSIVES) $$bench --corner $$corner --out build/crossings/$$bench-$$corner || status=1; \
	  done; \
	done; exit $$status

# The loop bench takes about 25 CPU minutes a run, so its two crossings have a target of their own.
loop-crossings: build
	@status=0; \
	signoff sim signoff/tobrin.toml loop --corner slow --at temp=-40 --out build/crossings/loop-slow-cold || status=1; \
	signoff sim signoff/tobrin.toml loop --corner fast --at temp=125 --at vdd=1.71 --out build/crossings/loop-fast-hot-low || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
