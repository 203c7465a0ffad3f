# ------------------------------------------------------------------------------
# Makefile    build, benches and tests of sram16x16
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD      := build
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/sram16x16.toml
CORNER     ?= tt_1v20_25c
JOBS       ?= $(shell nproc)

LEAF_SCH   := $(wildcard xschem/*.sch)
LEAF_SPICE := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(LEAF_SCH))
RTL        := rtl/batt_controller.sv
COSIM      := $(BUILD)/rtl/macro_cosim.vvp
RTL_TB     := $(BUILD)/rtl/tb_batt_controller.vvp
MODEL      := rtl/model/model_random.sv rtl/model/model_params.sv rtl/model/model_timing.sv \
              rtl/model/model_column.sv rtl/model/sram16x16_model.sv
MODEL_VVP  := $(BUILD)/rtl/model_population.vvp $(BUILD)/rtl/controller_bench.vvp $(BUILD)/rtl/tb_model_read.vvp
TYPICAL    := tests/cases/model_params_typical.txt

.PHONY: all netlists layout plots datasheet-plots rtl rtl-test population macro model power pin bench crossings test unit signoff clean

all: netlists rtl layout

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlists: $(LEAF_SPICE)

# xschem needs its own folder under HOME, and an undo store in memory, when
# several netlisters start together. It keeps only the last --tcl option.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(@D) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; cat $(BUILD)/xschem/$*.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Drawn column (KLayout's Python)
# ------------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS            := $(BUILD)/gds/column.gds

layout: $(GDS)

$(GDS): scripts/layout/column.py
	$(KLAYOUT_PYTHON) scripts/layout/column.py

# The pictures in doc/ are generated, and committed with their scripts. The
# datasheet plots read the last sign-off run and need matplotlib.
plots: $(GDS) datasheet-plots
	$(KLAYOUT_PYTHON) scripts/layout/plot_column.py

datasheet-plots:
	python3 scripts/plot_datasheet.py $(BUILD)/signoff/sram16x16

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

rtl: $(COSIM) $(RTL_TB) $(MODEL_VVP)

$(COSIM): $(RTL) benches/macro_tester.sv benches/macro_cosim_top.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(RTL_TB): $(RTL) tests/rtl/tb_batt_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/model_population.vvp: $(RTL) $(MODEL) benches/model_population.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/controller_bench.vvp: $(RTL) $(MODEL) benches/controller_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_model_read.vvp: $(MODEL) tests/rtl/tb_model_read.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

rtl-test: $(RTL_TB) $(BUILD)/rtl/tb_model_read.vvp
	vvp -n $(RTL_TB)
	vvp -n $(BUILD)/rtl/tb_model_read.vvp +params=$(TYPICAL) | tee $(BUILD)/rtl/tb_model_read.log
	@tail -n 1 $(BUILD)/rtl/tb_model_read.log | grep -qx 'failures 0'

# 1,000 seeded model macros on the typical case file, outside CI
population:
	nice -n 19 python3 scripts/model_population.py $(TYPICAL) --macros 1000 --seed 1 \
	    --workdir $(BUILD)/model_population

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

# Every target that simulates builds the netlists, the drawn column and the
# controller first, because each bench reads the extracted column.
macro: all
	signoff sim $(CONFIG) macro --corner $(CORNER) --out $(BUILD)/sim/macro

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)

# The model at one corner: block simulations, mismatch decks, 1,000 seeded
# macros through the controller, and the figures of its rows. The command
# prints its figures into command.log, and a missing one fails the target.
MODEL_FIGURES := macros uncalibrated read_failures sae_error_pct dv_error_ratio nominal_code dv3_sigma_ratio \
                 write_window_error_pct
MODEL_LOG     := $(BUILD)/sim/model/spec/model/$(CORNER)/command.log

model: all
	@mkdir -p $(BUILD)/sim
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/sim/model > $(BUILD)/sim/model.log 2>&1; \
	    status=$$?; \
	    for figure in $(MODEL_FIGURES); do \
	        grep -E "^ *$$figure *=" $(MODEL_LOG) || { echo "no $$figure in $(MODEL_LOG)"; status=1; }; \
	    done; \
	    tail -n 6 $(BUILD)/sim/model.log; exit $$status

# Energy by block at one corner, on a copy of the core with one supply a
# consumer. The table is taken from the bench's run log.
power: netlists layout
	@mkdir -p $(BUILD)/sim
	signoff sim benches/power.toml power --corner $(CORNER) --out $(BUILD)/sim/power > $(BUILD)/sim/power.log 2>&1; \
	    status=$$?; sed -n '/^Energy by block/,/^Average/p' $(BUILD)/sim/power/spec/power/$(CORNER)/command.log; \
	    tail -n 6 $(BUILD)/sim/power.log; exit $$status

# Setup and hold at the user pins at ss, hot and cold, outside CI for now.
pin: all
	@mkdir -p $(BUILD)/sim
	signoff sim benches/pin.toml pin --corner ss_1v08_100c --out $(BUILD)/sim/pin

# Each block's shortest bench once at the crossings of the ranges, outside CI.
# A bench that fails there is recorded and the others go on.
CROSSINGS       := ss_1v08_m20c ff_1v08_100c ss_1v08_100c_bcs ff_1v32_m20c_wcs
CROSSING_RUNS   := $(foreach bench,delay_line sa_offset write ladder,$(foreach corner,$(CROSSINGS),$(bench)@$(corner)))

crossings: all
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P $(JOBS) -I{} sh -c \
	    'run={}; bench=$${run%@*}; corner=$${run#*@}; samples=0; [ $$bench = sa_offset ] && samples=40; \
	     signoff sim benches/crossings.toml $$bench --corner $$corner --samples $$samples -j 1 \
	         --out $(BUILD)/crossings/$$bench-$$corner > $(BUILD)/crossings/$$bench-$$corner.log 2>&1; \
	     echo "$$bench $$corner exit $$?"'
	@for run in $(CROSSING_RUNS); do log=$(BUILD)/crossings/$${run/@/-}.log; echo "--- $$run"; grep -v '^ *$$' $$log | tail -n 12; done

unit:
	python3 -m pytest -q tests

# The column's own configuration runs beside the macro's on one core at a lower
# priority, and its report follows the macro's. Both verdicts gate.
COLUMN_CONFIG := signoff/column.toml

signoff: all
	@mkdir -p $(BUILD)
	@nice -n 10 signoff run $(COLUMN_CONFIG) -j 1 > $(BUILD)/signoff-column.log 2>&1 & column=$$!; \
	signoff run $(CONFIG) -j $(JOBS); macro=$$?; \
	wait $$column; column_status=$$?; \
	echo "--- signoff run $(COLUMN_CONFIG)"; cat $(BUILD)/signoff-column.log; \
	[ $$macro -eq 0 ] && [ $$column_status -eq 0 ]

test: all unit rtl-test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
