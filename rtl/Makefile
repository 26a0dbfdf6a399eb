# Llatik logic build

TOP     := llatik_logic_cosim
BUILD   := ../build/cosim
TESTS   := ../tests/logic
SOURCES := $(wildcard *.sv)

.PHONY: all lint test reset clean

all: $(BUILD)/$(TOP).so $(BUILD)/$(TOP).model

# The ngspice generator names its output after a .v argument only, so with
# SystemVerilog sources it writes .so and _obj_dir, which are renamed here.
$(BUILD)/$(TOP).so: $(SOURCES)
	@echo "building $@"
	rm -rf $(BUILD)/_obj_dir $(BUILD)/$(TOP)_obj_dir $(BUILD)/.so
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice vlnggen -- --top-module $(TOP) $(addprefix $(CURDIR)/,$(SOURCES)) > $(TOP).log 2>&1 \
		|| { tail -20 $(TOP).log; exit 1; }
	test -f $(BUILD)/.so || { tail -20 $(BUILD)/$(TOP).log; exit 1; }
	mv $(BUILD)/_obj_dir $(BUILD)/$(TOP)_obj_dir
	mv $(BUILD)/.so $@

# Decks include this line instead of naming the library, because d_cosim
# opens a relative path from the working folder, which differs under signoff.
$(BUILD)/$(TOP).model: $(BUILD)/$(TOP).so Makefile
	@echo "writing $@"
	printf '* Logic model for d_cosim\n.model logic d_cosim simulation="%s" delay=300p\n' $(abspath $<) > $@

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL -Wno-SYNCASYNCNET --top-module $(TOP) $(SOURCES)

test: lint
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/logic_test.vvp -s logic_test $(SOURCES) $(TESTS)/logic_test.sv
	vvp -n $(BUILD)/logic_test.vvp | tee $(BUILD)/logic_test.log
	grep -q " 0 failed" $(BUILD)/logic_test.log

reset:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/reset_test.vvp -s reset_test $(SOURCES) $(TESTS)/reset_test.sv
	vvp -n $(BUILD)/reset_test.vvp

clean:
	rm -rf $(BUILD)
