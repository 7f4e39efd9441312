# ----------------------------------------------------------------------------
# Makefile : TARCOL build, benches and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/tarcol.toml
TT      := tt_27C_1v20
SS      := ss_n40C_1v14
FF      := ff_85C_1v26
CORNER  ?= $(TT)
PYTHON  ?= python3
BUILD   := build
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SLICE   := $(BUILD)/layout/tarcol_slice.gds

# Signoff run that the datasheet's plots and tables are made from, and its
# name in their captions (default: the date of its report.json)
SIGNOFF_RUN ?= $(BUILD)/signoff/tarcol
RUN_NAME    ?=
RUN_OPTION   = $(if $(RUN_NAME),--run "$(RUN_NAME)")
PLOT_OPTIONS ?=

BENCHES := srlatch cell mirror ladder slice clkgen resolve thresholds

# Each block's shortest bench at the crossings of the specification's ranges
CROSSINGS      := signoff/crossings/tarcol_crossings.toml
CROSSING_CORNERS := ss_n40C_1v26 ff_85C_1v14 ss_n40C_1v14_bcs ff_85C_1v26_wcs
CROSSING_RUNS  := $(addprefix crossing_,srlatch cell mirror ladder slice clkgen resolve)

# Five more seeds of the pattern generator, run at the three corners
PATTERN_SEEDS   := 1 2 3 4 5
PATTERN_CORNERS := $(TT) $(SS) $(FF)
PATTERN_RUNS    := $(foreach seed,$(PATTERN_SEEDS),$(addprefix pattern_seed_$(seed)_,$(PATTERN_CORNERS)))

.PHONY: all build layout pex plots datasheet_tables generated flow test rules signoff pending \
        $(BENCHES) pattern pattern_seeds pattern_seed_decks $(PATTERN_RUNS) wakeup \
        thresholds_double_hold crossings $(CROSSING_RUNS) trim_yield model_params \
        model_spreads clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: $(BUILD)/rtl/tarcol_trim.vvp layout pex

$(BUILD)/rtl/tarcol_trim.vvp: rtl/tarcol_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Always redrawn, because a planted fault patches the script in a copy.
layout:
	mkdir -p $(dir $(SLICE))
	$(KLAYOUT) -rd out=$(SLICE) -r layout/tarcol_slice.py

# The slice as Magic extracts it (signoff extract), then with its parallel
# fingers merged into one device each for the column benches
PEX := $(BUILD)/pex/tarcol_slice.spice
pex: layout
	signoff extract signoff/slice.toml tarcol_slice
	mkdir -p $(dir $(PEX))
	$(PYTHON) tools/merge_parallel.py $(BUILD)/extracted/tarcol_slice.spice $(PEX) tarcol_slice

# Committed pictures: the drawn slice, then the plots of a signoff run
# (PLOT_OPTIONS="--leave-out thresholds_trim" and so on leaves one out)
plots: layout
	$(KLAYOUT) -rd gds=$(SLICE) -rd png=doc/tarcol_slice.png -r layout/plot_slice.py
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN) $(RUN_OPTION) --config $(CONFIG) $(PLOT_OPTIONS)

# Committed characteristics tables of the datasheet, from a signoff run
datasheet_tables:
	$(PYTHON) tools/datasheet_tables.py $(SIGNOFF_RUN) $(RUN_OPTION) --config $(CONFIG) \
	    --readme README.md

# Typed-out netlists and decks; the tests check that they match their scripts.
generated:
	$(PYTHON) tools/gen_column.py netlist/tarcol_column.spice
	$(PYTHON) tools/pattern.py .
	$(PYTHON) tests/cases/make_pattern_cases.py
	$(PYTHON) tools/step.py .
	$(PYTHON) tests/cases/make_step_cases.py

# Trim controller placed and routed by ORFS at 100 MHz, into build/flow
flow:
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) bash flow/run.sh

# ----------------------------------------------------------------------------
# Tests of the project's own code
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/trim/check_runner.sh
	bash tests/trim/run.sh

# ----------------------------------------------------------------------------
# Benches, one corner each (CORNER=ss_n40C_1v14 and so on)
# ----------------------------------------------------------------------------

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Main job: the write-and-MAC pattern
# ----------------------------------------------------------------------------

# The committed bench, or another pattern with SEED=N or VECTORS=path. Another
# pattern's vectors, deck and configuration are written to build/pattern/NAME,
# which also holds the run folder of each corner.
SEED    ?=
VECTORS ?=
PATTERN_NAME = $(if $(VECTORS),$(basename $(notdir $(VECTORS))),seed_$(SEED))
PATTERN_DIR  = $(BUILD)/pattern/$(PATTERN_NAME)

pattern: build
ifneq ($(SEED)$(VECTORS),)
	$(PYTHON) tools/pattern.py $(if $(SEED),--seed $(SEED)) $(if $(VECTORS),--vectors $(VECTORS)) \
	    --out $(PATTERN_DIR)
	signoff sim $(PATTERN_DIR)/pattern.toml user_pattern --corner $(CORNER) \
	    --out $(PATTERN_DIR)/$(CORNER)
else
	signoff sim $(CONFIG) pattern --corner $(CORNER)
endif

# Each seed at each corner, every run even when another fails (make -k -j2
# pattern_seeds runs two side by side). A run's signoff log and its user CPU
# time land in build/pattern/seed_N; the table is printed at the end, and the
# target fails when any run missed a code or stopped.
pattern_seeds: $(PATTERN_RUNS)
	$(PYTHON) tools/pattern_seeds.py $(BUILD)/pattern --seeds $(PATTERN_SEEDS) \
	    --corners $(PATTERN_CORNERS)

pattern_seed_decks:
	for seed in $(PATTERN_SEEDS); do \
	    $(PYTHON) tools/pattern.py --seed $$seed --out $(BUILD)/pattern/seed_$$seed || exit 1; \
	done

$(PATTERN_RUNS): SHELL := /bin/bash
$(PATTERN_RUNS): pattern_seed_%: build pattern_seed_decks
	stem=$*; folder=$(BUILD)/pattern/seed_$${stem%%_*}; corner=$${stem#*_}; \
	TIMEFORMAT=%U; { time signoff sim $$folder/pattern.toml user_pattern --corner $$corner \
	    --out $$folder/$$corner > $$folder/$$corner.log 2>&1; } 2> $$folder/$$corner.cpu; \
	cat $$folder/$$corner.log

# The committed pattern twice over from a 10 ns ramp of VDD, the host's
# supply and IBIAS, with no initial condition, into build/wakeup/CORNER; it
# prints the time from VDD up to the first conversion of the last run of
# right codes.
WAKEUP_DIR := $(BUILD)/wakeup

wakeup: build
	$(PYTHON) tools/pattern.py --wakeup --out $(WAKEUP_DIR)
	signoff sim $(WAKEUP_DIR)/pattern.toml wakeup --corner $(CORNER) --out $(WAKEUP_DIR)/$(CORNER)

# Nominal thresholds run that also sweeps the trimmed thresholds with single
# and double holds in 0.003 LSB bins; it fails when they differ by 0.01 LSB.
thresholds_double_hold: build
	signoff sim $(CONFIG) thresholds --corner $(CORNER) --samples 0 --at hold_check=1

# LU.b and wide-metal spacing on the drawn slice
rules: layout
	$${PYTHON_EXE:-python3} tools/kit_rules.py $(SLICE) tarcol_slice

# One bench's corners run in turn, as they share its run folder; make -k -j4
# runs the benches side by side. A missed row at a crossing is a finding, so
# every corner runs and the target fails at the end.
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing_%: build
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSING_CORNERS); do \
	    log=$(BUILD)/crossings/$*_$$corner.log; \
	    signoff sim $(CROSSINGS) $* --corner $$corner > $$log 2>&1; status=$$?; \
	    cat $$log; [ $$status = 0 ] || failed=1; \
	done; [ -z "$$failed" ]

# ----------------------------------------------------------------------------
# Trim yield of the column model
# ----------------------------------------------------------------------------

# The model's parameters at tt from the model bench, and their mismatch
# spreads from its block simulations on ten mismatch samples (about 700 CPU-s)
MODEL_RUN := $(BUILD)/model_run

model_params: build
	signoff sim $(CONFIG) model --corner $(TT) --out $(MODEL_RUN)
	( echo "# Made by make model_params (signoff sim of the model bench at $(TT))."; \
	  cat $(MODEL_RUN)/spec/model/$(TT)/model_params.txt ) > model/params_$(TT).txt

model_spreads: model_params
	$(PYTHON) tools/model_spreads.py $(MODEL_RUN)/spec/model/$(TT) $(MODEL_RUN)/spice \
	    model/spreads_$(TT).txt --samples 10

# The trim controller's search and a pad sweep on each mismatch draw of the
# real-number model; the report lands in build/yield/trim_yield.txt. Draws
# come from one seeded stream, so YIELD_FIRST=N YIELD_DRAWS=1 runs draw N
# again alone.
MODEL_PARAMS  ?= model/params_tt_27C_1v20.txt
MODEL_SPREADS ?= model/spreads_tt_27C_1v20.txt
YIELD_DRAWS   ?= 1000
YIELD_FIRST   ?= 0
YIELD         := $(BUILD)/yield

trim_yield:
	mkdir -p $(YIELD)
	rm -f $(YIELD)/trim_yield.txt $(YIELD)/trim_yield_draws.csv $(YIELD)/trim_yield.log
	iverilog -g2012 -Wall -o $(YIELD)/tarcol_yield_tb.vvp -s tarcol_yield_tb \
	    rtl/tarcol_trim.sv model/tarcol_column.sv model/tarcol_yield_tb.sv
	vvp -n $(YIELD)/tarcol_yield_tb.vvp +params=$(MODEL_PARAMS) +spreads=$(MODEL_SPREADS) \
	    +draws=$(YIELD_DRAWS) +first=$(YIELD_FIRST) \
	    +report=$(YIELD)/trim_yield.txt +table=$(YIELD)/trim_yield_draws.csv \
	    > $(YIELD)/trim_yield.log 2>&1; status=$$?; cat $(YIELD)/trim_yield.log; [ $$status = 0 ]
	grep -qx 'bench complete' $(YIELD)/trim_yield.log
	grep -qx 'report complete' $(YIELD)/trim_yield.txt
	cat $(YIELD)/trim_yield.txt

signoff: build
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
