SIGNOFF_CONFIG := signoff/regfold.toml
CORE_CONFIG := signoff/core.toml
BUILD := build
PYTHON ?= python3
CORNER ?= tt

LOGIC_SOURCES := rtl/regfold_logic.sv
COSIM_SOURCES := $(LOGIC_SOURCES) tb/regfold_cosim.sv
TESTBENCH_SOURCES := $(LOGIC_SOURCES) tb/regfold_logic_tb.sv

.PHONY: all logic layout conv sim test unit signoff pending crossings records clean

all: $(BUILD)/cosim/regfold_cosim $(BUILD)/logic/regfold_logic_tb layout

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

# each block's shortest bench at the corners beyond the locked three
crossings: all
	signoff sim benches/crossings.toml gm bdi outb trip fold -j 4

# whole-channel runs outside CI: range ends, a change of range, the analog frame under both integration methods
records: all
	signoff sim benches/records.toml conv_narrow_p15 conv_narrow_m15 conv_wide_p60 conv_wide_m60 \
		conv_wide_zero conv_range_change frame_trap frame_gear --corner tt -j 4

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# both configurations run, and either one failing fails the target
signoff: all
	status=0; \
	signoff run $(SIGNOFF_CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

test: all unit pending signoff

# the drawn core, from the kit's device generators and standard cells
layout:
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
		|| { tail -5 $(BUILD)/layout/magic.log; exit 1; }

clean:
	rm -rf $(BUILD)
