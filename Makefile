SIGNOFF_CONFIG := signoff/regfold.toml
BUILD := build
PYTHON ?= python3
CORNER ?= tt

LOGIC_SOURCES := rtl/regfold_logic.sv
COSIM_SOURCES := $(LOGIC_SOURCES) tb/regfold_cosim.sv
TESTBENCH_SOURCES := $(LOGIC_SOURCES) tb/regfold_logic_tb.sv

.PHONY: all logic conv sim test unit signoff pending clean

all: $(BUILD)/cosim/regfold_cosim $(BUILD)/logic/regfold_logic_tb

$(BUILD)/cosim/regfold_cosim: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/regfold_logic_tb: $(TESTBENCH_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: $(BUILD)/logic/regfold_logic_tb
	vvp -n $<

# one conversion of the whole channel at one corner
conv: all
	signoff sim $(SIGNOFF_CONFIG) conv --corner $(CORNER)

# any bench at one corner, e.g. make sim BENCH=fold CORNER=ss
sim: all
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	signoff run $(SIGNOFF_CONFIG)

test: all unit pending signoff

clean:
	rm -rf $(BUILD)
