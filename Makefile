# Sectick: benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/sectick.toml
BENCH ?= dll
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sweep bench test pytest signoff clean

all: rtl

include rtl/rtl.mk

# whole circuit at tt, printing the codes of the hit sweep
sweep: rtl
	$(SIGNOFF) sim $(CONFIG) core --corner tt
	cat build/signoff/sectick.sim.core/spec/core/tt/hits.txt

# one bench at one corner while designing
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# every test, then the sign-off run
test: pytest rtl-check signoff

signoff: rtl
	cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
