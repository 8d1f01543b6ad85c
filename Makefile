SIGNOFF_CONFIG := signoff/regfold.toml
CORE_CONFIG := signoff/core.toml
BUILD := build
PYTHON ?= python3
CORNER ?= tt

LOGIC_SOURCES := rtl/regfold_logic.sv
COSIM_SOURCES := $(LOGIC_SOURCES) tb/regfold_cosim.sv
TESTBENCH_SOURCES := $(LOGIC_SOURCES) tb/regfold_logic_tb.sv

.PHONY: all logic logic-cases layout conv sim test unit signoff pending crossings records model-records datasheet flow clean

all: $(BUILD)/cosim/regfold_cosim $(BUILD)/logic/regfold_logic_tb layout

$(BUILD)/cosim/regfold_cosim: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/regfold_logic_tb: $(TESTBENCH_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: $(BUILD)/logic/regfold_logic_tb
	vvp -n $< +cases=tests/cases/logic_cases.txt

# the logic testbench's cases, with the model's result for each
logic-cases:
	$(PYTHON) -m model.logic_cases --out tests/cases/logic_cases.txt

# one conversion of the whole channel at one corner
conv: all
	signoff sim $(SIGNOFF_CONFIG) conv --corner $(CORNER)

# any bench at one corner, e.g. make sim BENCH=fold CORNER=ss
sim: all
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the corners beyond the locked three
crossings: all
	signoff sim benches/crossings.toml gm bdi outb trip fold trim_dac trim noise_trimmed -j 4

# whole-channel runs outside CI: range ends, a change of range, the analog frame under both integration methods
records: all
	signoff sim benches/records.toml conv_narrow_p15 conv_narrow_m15 conv_wide_p60 conv_wide_m60 \
		conv_wide_zero conv_range_change frame_trap frame_gear --corner tt -j 4

# the model bench at the three corners, kept for the datasheet plots
MODEL_RECORDS := $(BUILD)/records/model
model-records: all
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,ss,ff -j 3 --out $(MODEL_RECORDS)

# every plot of the datasheet, from recorded runs; all inputs are checked before anything is drawn
MODEL_RUNS := $(foreach corner,tt ss ff,--run $(corner)=$(MODEL_RECORDS)/spec/model/$(corner))
CONV_RUN := $(BUILD)/signoff/regfold/spec/conv/tt
DATASHEET_INPUTS := $(foreach corner,tt ss ff,$(MODEL_RECORDS)/spec/model/$(corner)) $(CONV_RUN)/frame_wave.txt \
	$(BUILD)/layout/core.gds $(BUILD)/flow/results/sky130hd/regfold_logic/base/6_final.gds
datasheet:
	@missing=0; for input in $(DATASHEET_INPUTS); do \
		test -e $$input || { echo "datasheet: $$input is missing (make model-records, conv, layout or flow)"; missing=1; }; \
	done; exit $$missing
	$(PYTHON) doc/plots/plot_model.py $(MODEL_RUNS)
	$(PYTHON) doc/plots/plot_noise.py $(MODEL_RUNS)
	$(PYTHON) doc/plots/plot_fold.py $(MODEL_RUNS)
	$(PYTHON) doc/plots/plot_trip.py $(MODEL_RUNS)
	$(PYTHON) doc/plots/plot_frame.py $(CONV_RUN)
	$(or $(PYTHON_EXE),python3) layout/plot_core.py $(BUILD)/layout/core.gds
	$(or $(PYTHON_EXE),python3) flow/plot_layout.py $(BUILD)/flow/results/sky130hd/regfold_logic/base/6_final.gds

unit:
	$(PYTHON) -m pytest -q tests

# stock OpenROAD flow of the sequencer on sky130hd, and the plot of the routed block
flow:
	flow/run.sh
	$(or $(PYTHON_EXE),python3) flow/plot_layout.py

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
