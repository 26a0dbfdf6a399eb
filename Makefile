# Llatik build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/llatik.toml

.PHONY: all tools cosim loop check test signoff design scaffold clean

all: cosim

# install what the checks use
tools:
	tools/install.sh

# build the logic for d_cosim
cosim: tools
	$(MAKE) -C rtl

# run the closed loop at typical
loop: cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop

# run the unit tests, then the whole sign-off
check: test signoff

test: cosim
	$(PYTHON) -m pytest tests -v
	$(MAKE) -C rtl test

signoff: cosim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# run the block design decks at typical, outside CI
design:
	@for deck in benches/design/*.sp; do \
		echo "== $$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ += ' || exit 1; \
	done

# close the loop on behavioural stand-ins, one block group at a time
scaffold: cosim
	benches/scaffold/run_swaps.sh

clean:
	rm -rf build
