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

# run the closed loop at one corner (make loop CORNER=ff_cold)
CORNER ?= tt
loop: cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/loop/$(CORNER)

# run the unit tests, then the whole sign-off
check: test signoff

test: cosim
	$(PYTHON) -m pytest tests -v
	$(MAKE) -C rtl test

signoff: cosim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# run the block design decks at typical, outside CI
# Decks of the line take their corner from the header that LINE_CORNER names.
design: tools
	mkdir -p build/design
	printf '* tt\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n.temp 25\n.param vdd=1.8\n' > build/design/tt.spice
	@for deck in benches/design/*.sp; do \
		echo "== $$deck"; \
		LINE_CORNER=$(CURDIR)/build/design/tt.spice ngspice -b $$deck > build/design/$$(basename $$deck .sp).log 2>&1 \
			|| { tail -5 build/design/$$(basename $$deck .sp).log; exit 1; }; \
		grep -E '^[a-z_0-9]+ += ' build/design/$$(basename $$deck .sp).log || true; \
	done

# close the loop on behavioural stand-ins, one block group at a time
scaffold: cosim
	benches/scaffold/run_swaps.sh

clean:
	rm -rf build
