# Semkeep build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/semkeep.toml
CORNER ?= tt

.PHONY: all build tables decks macro generate pattern sim test pytest signoff clean crossings

all: pattern

# generated views, rebuilt under build/ and compared with the committed copies by signoff
build: tables decks macro

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing/tables --jobs $(JOBS)

decks:
	$(PYTHON) benches/make_decks.py --out build/decks

macro:
	mkdir -p build/cells
	$(PYTHON) cells/make_macro.py --out build/cells/semkeep_macro.sp

# regenerate the committed copies after a change to a generator or a block's ports
generate:
	$(PYTHON) sizing/gmid.py --out sizing/tables --jobs $(JOBS)
	$(PYTHON) benches/make_decks.py
	$(PYTHON) cells/make_macro.py

# the whole macro writes and reads checkerboard and its inverse at one corner
pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)
	cat build/signoff/semkeep.sim.pattern/spec/table.md

# any bench at any corner: make sim BENCH=column_read CORNER=ff_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build pytest signoff

clean:
	rm -rf build

# shortest bench of each block at the crossings, outside CI
crossings:
	benches/crossings/run.sh
