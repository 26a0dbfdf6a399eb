# Llatik build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/llatik.toml

.PHONY: all tools cosim loop check test signoff design clean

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

# run the block design decks at one corner of the limits file, outside CI
# Every deck takes its corner from the header that LINE_CORNER names. A deck
# that names its own models would run at tt whatever CORNER says, so at any
# other corner it is reported as not run and the target fails.
CORNER ?= tt
DESIGN_DIR := build/design/$(CORNER)

design: cosim
	mkdir -p $(DESIGN_DIR)
	$(PYTHON) tools/corner_header.py $(CORNER) > $(DESIGN_DIR)/header.spice
	@failed=0; \
	for deck in benches/design/*.sp; do \
		name=$$(basename $$deck .sp); \
		log=$(DESIGN_DIR)/$$name.log; \
		if ! grep -q '^\.include \$$LINE_CORNER' $$deck && [ "$(CORNER)" != tt ]; then \
			echo "== $$deck names its own corner, not run at $(CORNER)"; failed=1; continue; \
		fi; \
		echo "== $$deck at $(CORNER)"; \
		if ! LINE_CORNER=$(CURDIR)/$(DESIGN_DIR)/header.spice ngspice -b $$deck > $$log 2>&1; then \
			tail -5 $$log; failed=1; continue; \
		fi; \
		if grep -qiE '^error|no such|could not find|failed' $$log; then \
			echo "$$deck: errors in $$log"; failed=1; \
		fi; \
		grep -E '^[a-z_0-9]+ += ' $$log || true; \
	done; \
	exit $$failed

clean:
	rm -rf build
