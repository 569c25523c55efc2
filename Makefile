# Sectick: benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/sectick.toml
BENCH ?= dll
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sweep bench crossings test pytest signoff layout flow clean

all: rtl

include rtl/rtl.mk

# whole circuit with the full hit sweep at one corner (CI runs the short set), printing its codes
sweep: rtl build/layout/rc_line.gds
	SECTICK_CORE_HITS=full $(SIGNOFF) sim $(CONFIG) core --corner $(CORNER) --out build/sim/sweep_$(CORNER)
	cat build/sim/sweep_$(CORNER)/spec/core/$(CORNER)/hits.txt

# one bench at one corner while designing
bench: rtl build/layout/rc_line.gds
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's short bench at the corner crossings, outside CI; the table goes to doc/
CROSSING_BENCHES := dll dll_range rcline ring latch pd_offset
CROSSING_CORNERS := slow_cold fast_hot_low fast_hot_high ss_passives_low ff_passives_high
crossings: rtl build/layout/rc_line.gds
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
	done; done
	$(PYTHON) -m sectick.crossings build/crossings > doc/crossings.rst

# datasheet curves outside CI: the curve benches into build/curves, then doc/*.png from there
SWEEP ?= tests/cases/model_sweep_test_inl.txt
.PHONY: curves plots
curves: build/layout/rc_line.gds
	$(PYTHON) -m sectick.plots run --out build/curves

plots:
	$(PYTHON) -m sectick.plots draw --runs build/curves --sweep $(SWEEP) --doc doc

pytest:
	$(PYTHON) -m pytest -q tests

# every test, then the sign-off run
test: pytest rtl-check signoff

signoff: rtl build/layout/rc_line.gds
	cat signoff/pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/rcline.toml

# rc_line drawn by Magic into build/layout, and its picture for the docs
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/rc_line.gds doc/rc_line_layout.png

build/layout/rc_line.gds: layout/rc_line.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/rc_line.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }

doc/rc_line_layout.png: build/layout/rc_line.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/rc_line.gds $@

# the logic through the stock flow on sky130hd, and its routed picture for the docs
FLOW_GDS := build/flow/results/sky130hd/sectick/base/6_final.gds

flow:
	$(PYTHON) -m sectick.flow_bench
	$(PYTHON_EXE) layout/render.py $(FLOW_GDS) doc/flow_layout.png

clean:
	rm -rf build
