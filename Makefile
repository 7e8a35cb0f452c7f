CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -Wpedantic
CXXSTD := -std=c++17
LDFLAGS ?=

BUILD := build
VENV := $(BUILD)/venv
PEAKRDL := $(VENV)/bin/peakrdl
PEAKRDL_PACKAGES := peakrdl-cli==1.5.0 peakrdl-regblock==1.3.1 peakrdl-cheader==1.1.0 \
    peakrdl-markdown==1.0.3 systemrdl-compiler==1.33.0 antlr4-python3-runtime==4.13.2 \
    colorama==0.4.6 Jinja2==3.1.6 Markdown==3.11.4 MarkupSafe==3.0.4 py-markdown-table==1.3.0 \
    typing_extensions==4.16.0
LOGIC_SOURCES := rtl/txpll_regs_pkg.sv $(filter-out rtl/txpll_regs_pkg.sv,$(wildcard rtl/*.sv))
MEASURE_SOURCES := $(wildcard model/measure/*.cpp)
MEASURE_OBJECTS := $(MEASURE_SOURCES:model/%.cpp=$(BUILD)/obj/%.o)
MEASURE_TEST_OBJECTS := $(BUILD)/obj/measure/test/measure_test.o

.PHONY: tools test test-measure test-logic lint signoff tdc-sweep clean \
        regs regs-check logic-reset logic-synth venv

tools: $(BUILD)/bin/measure

$(BUILD)/bin/measure: $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $^

$(BUILD)/bin/measure_test: $(MEASURE_TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $^

$(BUILD)/obj/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) $(CXXFLAGS) -MMD -MP -c $< -o $@

test: test-measure test-logic logic-equivalence lint logic-reset regs-check test-model test-sw

test-measure: $(BUILD)/bin/measure $(BUILD)/bin/measure_test
	$(BUILD)/bin/measure_test $(BUILD)/bin/measure tests/cases/measure $(BUILD)/test/measure

# a bench that never prints its pass line fails, so a crash can't pass
test-logic: $(BUILD)/test/loop_filter_tb.vvp
	vvp -n $< | tee $(BUILD)/test/loop_filter_tb.log
	grep -q '^loop_filter_tb: pass$$' $(BUILD)/test/loop_filter_tb.log

$(BUILD)/test/loop_filter_tb.vvp: tb/loop_filter_tb.sv rtl/loop_filter.sv rtl/code_select.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the filter against its form before the result was formed ahead of the code, 1.2 million
# seeded random cycles, compiled by Verilator (a few seconds; Icarus took about 20 CPU minutes)
EQUIVALENCE := $(BUILD)/test/equivalence
.PHONY: logic-equivalence
logic-equivalence: $(EQUIVALENCE)/Vloop_filter_equivalence_tb
	$< | tee $(BUILD)/test/loop_filter_equivalence_tb.log
	grep -q '^loop_filter_equivalence_tb: pass$$' $(BUILD)/test/loop_filter_equivalence_tb.log

$(EQUIVALENCE)/Vloop_filter_equivalence_tb: tb/loop_filter_equivalence_tb.sv rtl/loop_filter.sv rtl/code_select.sv \
        tests/cases/logic/loop_filter_reference.sv
	@mkdir -p $(@D)
	verilator --binary --timing -O3 --top-module loop_filter_equivalence_tb -Mdir $(@D) $^ > $(@D)/build.log

lint:
	verilator --lint-only -Wall --top-module txpll_ctrl rtl/lint.vlt $(LOGIC_SOURCES)

# Icarus can't read the generated register block (unpacked structs), so the reset test
# runs on txpll_ctrl as Yosys elaborates it from the same sources.
logic-reset: $(BUILD)/test/txpll_ctrl_reset_tb.vvp
	vvp -n $< | tee $(BUILD)/test/txpll_ctrl_reset_tb.log
	grep -q '^txpll_ctrl_reset_tb: pass$$' $(BUILD)/test/txpll_ctrl_reset_tb.log

$(BUILD)/test/txpll_ctrl_reset_tb.vvp: tb/txpll_ctrl_reset_tb.sv $(BUILD)/test/txpll_ctrl_elaborated.v
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/test/txpll_ctrl_elaborated.v: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	yosys -q -p "read_slang $(LOGIC_SOURCES) --top txpll_ctrl; proc; opt_clean; write_verilog -noattr $@"

logic-synth:
	@mkdir -p $(BUILD)/test
	TMPDIR=/tmp yosys -q -l $(BUILD)/test/txpll_ctrl_synth.log \
	    -p "read_slang $(LOGIC_SOURCES) --top txpll_ctrl; synth -top txpll_ctrl; tee -o $(BUILD)/test/txpll_ctrl_synth.stat stat"
	grep -E '^ +[0-9]+ +cells$$' $(BUILD)/test/txpll_ctrl_synth.stat

# register map, generated from rtl/txpll_regs.rdl
venv: $(PEAKRDL)

$(PEAKRDL):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PEAKRDL_PACKAGES)

define generate-regs
	$(PEAKRDL) regblock rtl/txpll_regs.rdl -o $(1) --cpuif apb4-flat --default-reset arst_n
	$(PEAKRDL) c-header rtl/txpll_regs.rdl -o $(2) --std gnu99
	$(PEAKRDL) markdown rtl/txpll_regs.rdl -o $(3)
endef

regs: $(PEAKRDL)
	@mkdir -p sw
	$(call generate-regs,rtl,sw/txpll_regs.h,doc/registers.md)

regs-check: $(PEAKRDL)
	rm -rf $(BUILD)/regs-check
	mkdir -p $(BUILD)/regs-check
	$(call generate-regs,$(BUILD)/regs-check,$(BUILD)/regs-check/txpll_regs.h,$(BUILD)/regs-check/registers.md)
	diff -u rtl/txpll_regs.sv $(BUILD)/regs-check/txpll_regs.sv
	diff -u rtl/txpll_regs_pkg.sv $(BUILD)/regs-check/txpll_regs_pkg.sv
	diff -u sw/txpll_regs.h $(BUILD)/regs-check/txpll_regs.h
	diff -u doc/registers.md $(BUILD)/regs-check/registers.md

signoff: tools model
	signoff run -j 32 signoff/txpll.toml

# dt ramped 2 ps a cycle across all codes on both DLLs in their loops, in two converter runs side by
# side of about 42 reference cycles each, about 280 CPU minutes
SWEEP_CORNER ?= tt
SWEEP_RATIO ?= 16
SWEEP_DIR := $(BUILD)/tdc-sweep/$(SWEEP_CORNER)$(SWEEP_RATIO)
tdc-sweep: tools
	eval "$$(benches/env.sh $(SWEEP_CORNER) $(SWEEP_DIR) ratio=$(SWEEP_RATIO))"; \
	    status=0; benches/tdc.sh sweep > $(SWEEP_DIR)/tdc.out || status=$$?; \
	    cat $(SWEEP_DIR)/tdc.out; exit $$status

# one sign-off tdc run (tt, N = 16) on its own
.PHONY: tdc-closed
tdc-closed: tools
	eval "$$(benches/env.sh tt $(BUILD)/tdc-closed/tt16 ratio=16)"; \
	    benches/tdc.sh > $(BUILD)/tdc-closed/tt16/tdc.out; \
	    cat $(BUILD)/tdc-closed/tt16/tdc.out

# dither delay levels and their figures at the first slow tap at each corner, then the levels
# with doubled wire loads, about 10 to 20 CPU minutes a corner
DITHER_DIR ?= $(BUILD)/dither-corners
.PHONY: dither-corners dither-window
dither-corners:
	set -e; for corner in tt ss ff; do \
	    eval "$$(benches/env.sh $$corner $(DITHER_DIR)/$$corner)"; \
	    benches/dither/dither.sh levels tap > $(DITHER_DIR)/$$corner/dither.out; \
	    cat $(DITHER_DIR)/$$corner/dither.out; \
	done; \
	for corner in tt ff; do \
	    eval "$$(benches/env.sh $$corner $(DITHER_DIR)/$${corner}_wire2 wire_scale=2)"; \
	    benches/dither/dither.sh levels > $(DITHER_DIR)/$${corner}_wire2/dither.out; \
	    cat $(DITHER_DIR)/$${corner}_wire2/dither.out; \
	done

# lock bench with the wire loads doubled, the three corners side by side in their own folders, about
# an hour of CPU a corner. Every corner runs to its end, and the target fails if any corner failed.
LOCK_WIRE2X_DIR ?= $(BUILD)/lock-wire2x
LOCK_WIRE2X_CORNERS := tt ss ff
.PHONY: lock-wire2x
lock-wire2x: tools model
	status=0; pids=""; \
	for corner in $(LOCK_WIRE2X_CORNERS); do \
	    mkdir -p $(LOCK_WIRE2X_DIR)/$$corner; \
	    ( setup=$$(benches/env.sh $$corner $(LOCK_WIRE2X_DIR)/$$corner wire_scale=2) && eval "$$setup" && \
	        benches/corner.sh lock ) > $(LOCK_WIRE2X_DIR)/$$corner/lock.out 2> $(LOCK_WIRE2X_DIR)/$$corner/lock.err & \
	    pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for corner in $(LOCK_WIRE2X_CORNERS); do \
	    if wait $$1; then result=passed; else result=failed; status=1; fi; \
	    shift; \
	    echo "lock bench at $$corner with wire_scale 2: $$result"; \
	    cat $(LOCK_WIRE2X_DIR)/$$corner/lock.out $(LOCK_WIRE2X_DIR)/$$corner/lock.err; \
	done; \
	exit $$status

# level against the instant of the code change at tt, about 12 CPU minutes
dither-window:
	eval "$$(benches/env.sh tt $(DITHER_DIR)/tt_window)"; \
	    benches/dither/dither.sh window > $(DITHER_DIR)/tt_window/dither.out; \
	    cat $(DITHER_DIR)/tt_window/dither.out

# a fine bit switched off for 40 ns and on again at a ring1 plateau, against a dco that holds it,
# at tt and ss, about 10 CPU minutes a corner
PLATE_KICK_DIR ?= $(BUILD)/plate-kick
.PHONY: plate-kick
plate-kick:
	set -e; for corner in tt ss; do \
	    eval "$$(benches/env.sh $$corner $(PLATE_KICK_DIR)/$$corner)"; \
	    benches/dco/plate_kick.sh > $(PLATE_KICK_DIR)/$$corner/plate_kick.out; \
	    cat $(PLATE_KICK_DIR)/$$corner/plate_kick.out; \
	done

# loop model around the verilated logic
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
VERILATED := $(BUILD)/verilated
VERILATED_LIBRARIES := $(VERILATED)/libVtxpll_ctrl.a $(VERILATED)/libverilated.a
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_OBJECTS := $(MODEL_SOURCES:model/%.cpp=$(BUILD)/obj/model/%.o)
MODEL_TEST_OBJECTS := $(BUILD)/obj/model/test/model_test.o
MODEL_CORNERS := tt ss ff
CFLAGS ?= -O2 -Wall -Wextra -Wpedantic
SW_OBJECTS := $(BUILD)/obj/sw/txpll_bringup.o
SW_TEST_OBJECTS := $(BUILD)/obj/model/test/bringup_test.o

.PHONY: model test-model logic-bench model-figures

model: $(BUILD)/bin/txpll_model

# Verilator runs make itself and leaves an output untouched when its sources did not change,
# so the outputs are touched to keep this rule from running again.
$(VERILATED_LIBRARIES) $(VERILATED)/Vtxpll_ctrl.h &: $(LOGIC_SOURCES) rtl/lint.vlt
	@mkdir -p $(VERILATED)
	verilator --cc --build --quiet -O3 --top-module txpll_ctrl --Mdir $(VERILATED) -CFLAGS -O2 \
	    rtl/lint.vlt $(LOGIC_SOURCES)
	touch $(VERILATED_LIBRARIES) $(VERILATED)/Vtxpll_ctrl.h

$(BUILD)/obj/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(BUILD)/obj/sw/%.o: sw/%.c
	@mkdir -p $(@D)
	$(CC) -std=c99 $(CFLAGS) -Werror -MMD -MP -c $< -o $@

$(MODEL_OBJECTS): CXXFLAGS += -Imodel -Isw -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include \
    -isystem $(VERILATOR_ROOT)/include/vltstd
$(MODEL_OBJECTS): | $(VERILATED)/Vtxpll_ctrl.h

$(BUILD)/bin/txpll_model: $(MODEL_OBJECTS) $(SW_OBJECTS) $(BUILD)/obj/measure/measurements.o \
    $(BUILD)/obj/measure/edges.o $(VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $^ -pthread

$(BUILD)/bin/model_test: $(MODEL_TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $^

test-model: $(BUILD)/bin/txpll_model $(BUILD)/bin/model_test
	$(BUILD)/bin/model_test $(BUILD)/bin/txpll_model tests/cases/model $(BUILD)/test/model

$(BUILD)/bin/bringup_test: $(SW_TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $^

.PHONY: test-sw
test-sw: $(BUILD)/bin/txpll_model $(BUILD)/bin/bringup_test
	$(BUILD)/bin/bringup_test $(BUILD)/bin/txpll_model tests/cases $(BUILD)/test/sw

logic-bench: $(BUILD)/bin/txpll_model
	benches/logic.sh

# noise figures are estimates from the placeholder noise parameters
model-figures: $(BUILD)/bin/txpll_model
	set -e; for corner in $(MODEL_CORNERS); do \
	    echo "model with typed-in parameters, tests/cases/model/$$corner.params"; \
	    $(BUILD)/bin/txpll_model figures tests/cases/model/$$corner.params; \
	done

-include $(MODEL_OBJECTS:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d) $(SW_OBJECTS:.o=.d) $(SW_TEST_OBJECTS:.o=.d)

# both DLLs from power-up with preset control voltages, and across a 16 to 17 step, at tt
.PHONY: dll-cases
dll-cases:
	eval "$$(benches/env.sh tt $(BUILD)/dll-cases/tt)"; \
	    status=0; benches/dll/cases.sh all > $(BUILD)/dll-cases/tt/cases.out || status=$$?; \
	    cat $(BUILD)/dll-cases/tt/cases.out; exit $$status

# dll1's lock flag in lock with threshold offsets on its devices over 16 fixed seeds, at ss and N = 17
# where its margin is least, then with the tap 40 ps late, where it must stay low, about 35 CPU minutes
FLAG_CORNER ?= ss
FLAG_RATIO ?= 17
FLAG_DIR := $(BUILD)/dll-flag/$(FLAG_CORNER)$(FLAG_RATIO)
.PHONY: dll-flag
dll-flag:
	eval "$$(benches/env.sh $(FLAG_CORNER) $(FLAG_DIR) ratio=$(FLAG_RATIO))"; \
	    status=0; \
	    SIGNOFF_DIR=$(FLAG_DIR)/lock benches/dll/flag.sh 1 0 16 high > $(FLAG_DIR)/lock.out || status=$$?; \
	    SIGNOFF_DIR=$(FLAG_DIR)/late benches/dll/flag.sh 1 40 16 low > $(FLAG_DIR)/late.out || status=$$?; \
	    cat $(FLAG_DIR)/lock.out $(FLAG_DIR)/late.out; exit $$status

clean:
	rm -rf $(BUILD)/bin $(BUILD)/obj $(BUILD)/test

-include $(MEASURE_OBJECTS:.o=.d) $(MEASURE_TEST_OBJECTS:.o=.d)

# TDC integral nonlinearity over 16 fixed mismatch seeds at tt, about 33 CPU minutes
.PHONY: tdc-mismatch
tdc-mismatch:
	eval "$$(benches/env.sh tt $(BUILD)/tdc-mismatch/tt)"; \
	    status=0; benches/tdc_mismatch.sh > $(BUILD)/tdc-mismatch/tt/tdc_mismatch.out || status=$$?; \
	    cat $(BUILD)/tdc-mismatch/tt/tdc_mismatch.out; exit $$status

# the same 16 seeds at ff, where cell mismatch is about twice tt's, about 30 CPU minutes
.PHONY: tdc-mismatch-ff
tdc-mismatch-ff:
	eval "$$(benches/env.sh ff $(BUILD)/tdc-mismatch/ff)"; \
	    status=0; benches/tdc_mismatch.sh > $(BUILD)/tdc-mismatch/ff/tdc_mismatch.out || status=$$?; \
	    cat $(BUILD)/tdc-mismatch/ff/tdc_mismatch.out; exit $$status

# loaded ring in one transient with seeded white noise currents sized from .noise, against the
# estimate's white FM, at tt, about 80 CPU minutes
.PHONY: ring-noise
ring-noise:
	eval "$$(benches/env.sh tt $(BUILD)/ring-noise/tt)"; \
	    status=0; benches/model.sh ring > $(BUILD)/ring-noise/tt/ring.out || status=$$?; \
	    cat $(BUILD)/ring-noise/tt/ring.out; exit $$status

# DLL start, DCO band windows, tdc, dither and model benches at the crossings that sign-off does not
# run, about 180 CPU minutes
.PHONY: crossings
crossings: tools
	CROSSINGS_DIR=$(BUILD)/crossings benches/crossings.sh

# margin table and figures of doc/datasheet.rst from one sign-off run folder, the one that holds spec/
DATASHEET_BUILD ?= $(BUILD)/signoff/txpll
MATPLOTLIB := matplotlib==3.11.2
.PHONY: datasheet
datasheet: $(PEAKRDL) $(BUILD)/bin/txpll_model
	@test -n "$(DATASHEET_REVISION)" || { echo "datasheet: set DATASHEET_REVISION to the revision of $(DATASHEET_BUILD)"; exit 1; }
	@test -n "$(LOCK_WIRE2X_REVISION)" || { echo "datasheet: set LOCK_WIRE2X_REVISION to the revision of $(LOCK_WIRE2X_DIR)"; exit 1; }
	$(VENV)/bin/python -c "import matplotlib" 2> /dev/null || $(VENV)/bin/pip install --quiet $(MATPLOTLIB)
	$(VENV)/bin/python doc/margin_table.py --rst $(DATASHEET_BUILD)/spec/values.csv $(DATASHEET_REVISION) \
	    $(LOCK_WIRE2X_DIR) $(LOCK_WIRE2X_REVISION) doc/datasheet.rst
	$(VENV)/bin/python doc/plots.py $(DATASHEET_BUILD) doc

# logic through the stock ORFS flow on ASAP7, about 35 CPU minutes and 14 minutes wall on four threads
.PHONY: flow
flow:
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) benches/flow.sh
