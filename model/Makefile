# Loop model build

PARAMETERS ?=
BUILD ?= ../build/model
PLUSARGS ?=
RTL := $(filter-out %_cosim.sv,$(wildcard ../rtl/*.sv))
SOURCES := loop_blocks.sv loop_model.sv model_tb.sv

.PHONY: all run clean

all: $(BUILD)/model.vvp

run: $(BUILD)/model.vvp
	vvp -n $(BUILD)/model.vvp $(PLUSARGS)

# The parameters come from a bench run at one corner. The logic bench alone uses a kept
# copy, tests/cases/logic_parameters.sv, because it runs at no corner.
$(BUILD)/model.vvp: $(PARAMETERS) $(SOURCES) $(RTL)
	@test -n "$(PARAMETERS)" || { echo "set PARAMETERS to a model_parameters.sv written by benches/model_bench.py"; exit 1; }
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s model_tb $(PARAMETERS) $(SOURCES) $(RTL)

clean:
	rm -rf $(BUILD)
