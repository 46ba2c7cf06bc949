CONFIG := signoff/bandtag_sar.toml
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all python flow logic layout picture tables test unit logic-bench logic-report levels levels-seeds model bench signoff crossings datasheet results-table plots-bias plots-power plots-model clean

all: python logic build/sar_ctrl_tb.vvp build/sar_ctrl_reset_tb.vvp flow layout

# PYTHON PACKAGES
python: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	touch $@

# LOGIC FLOW
flow:
	bash flow/run.sh

# LOGIC FOR THE DECKS
logic: build/sar_ctrl.vvp build/testmode_cosim.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_cosim -o $@ $^

build/testmode_cosim.vvp: rtl/sar_ctrl.sv tb/threshold_tester.sv tb/testmode_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s testmode_cosim -o $@ $^

build/sar_ctrl_tb.vvp: rtl/sar_ctrl.sv tb/sar_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s sar_ctrl_tb -o $@ $^

build/sar_ctrl_reset_tb.vvp: rtl/sar_ctrl.sv tb/sar_ctrl_reset_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s sar_ctrl_reset_tb -o $@ $^

# CDAC LAYOUT
KIT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: python build/layout/cdac.gds

build/layout/devices.gds: layout/devices.py
	mkdir -p build/layout
	$(KIT_KLAYOUT) -r layout/devices.py

build/layout/cdac.gds: layout/cdac.py build/layout/devices.gds cells/cdac.spice
	$(PYTHON) layout/cdac.py

picture: doc/cdac_layout.png

doc/cdac_layout.png: layout/picture.py build/layout/cdac.gds
	$(KIT_KLAYOUT) -r layout/picture.py

# SIZING TABLES
tables:
	$(PYTHON) sizing/sweep_tables.py --jobs 4

# TESTS
test: unit logic-bench

unit: python
	$(PYTHON) -m pytest -q tests

logic-bench: build/sar_ctrl_tb.vvp
	vvp -n $< | tee build/sar_ctrl_tb.log
	grep -q "^failures = 0$$" build/sar_ctrl_tb.log

# Figures of the logic bench and the reset test for signoff
logic-report: build/sar_ctrl_tb.vvp build/sar_ctrl_reset_tb.vvp
	vvp -n build/sar_ctrl_tb.vvp | grep -E "^(FAIL|failures)"
	vvp -n build/sar_ctrl_reset_tb.vvp | grep -E "^(unknown)"

# MAIN JOB AND BENCHES
levels: python logic layout
	signoff sim $(CONFIG) levels --corner $(CORNER) --samples 0

model: python logic layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

bench: python logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: python logic layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Run once outside CI. The table in doc/crossings.rst is rewritten from the run, misses too,
# and the target fails when a row is missed.
crossings: python logic layout
	status=0; signoff run signoff/crossings.toml || status=$$?; \
	$(PYTHON) crossings/report.py && exit $$status

# LEVELS OVER MISMATCH AT SS_COLD
# Run once outside CI. The record at the end of doc/crossings.rst is rewritten from the run, with
# each seed's code error or the reason it stopped, and the target fails when a seed gives none.
# SEEDS_JOBS runs that many seeds at a time (one ngspice each).
SEEDS_JOBS ?= 3
levels-seeds: python logic layout
	rm -rf build/sim/levels_seeds
	status=0; signoff sim $(CONFIG) levels --corner ss_cold --samples 8 -j $(SEEDS_JOBS) --out build/sim/levels_seeds || status=$$?; \
	$(PYTHON) crossings/levels_seeds.py && exit $$status

# DATASHEET
# Every plot and the results table are redrawn from the run folders below, and a missing input
# fails. RUN_NAME and CDAC_RUN_NAME are printed above the table as the runs' names. TABLE_RUNS may
# list single-bench runs after the whole runs, and those give only the rows that the whole runs lack.
RUN ?= build/signoff/bandtag_sar
CDAC_RUN ?= build/signoff/cdac
BIAS_RUN ?= $(RUN)
POWER_RUN ?= $(RUN)
POWER_DECK_RUN ?= $(POWER_RUN)
MODEL_RUN ?= $(RUN)
RUN_NAME ?= the whole sign-off run in $(RUN)
CDAC_RUN_NAME ?= the whole sign-off run of the drawn cdac in $(CDAC_RUN)
TABLE_RUNS ?= --run "$(RUN_NAME)" $(RUN) --run "$(CDAC_RUN_NAME)" $(CDAC_RUN)

datasheet: results-table plots-bias plots-power plots-model picture

results-table: python
	$(PYTHON) doc/results_table.py --config $(CONFIG) --config signoff/cdac.toml $(TABLE_RUNS)

plots-bias: python
	$(PYTHON) doc/plots.py --config $(CONFIG) bias $(BIAS_RUN) doc/plots/bias_supply.png

# The block benches come from POWER_RUN and the power deck from POWER_DECK_RUN.
plots-power: python
	$(PYTHON) doc/plots.py --config $(CONFIG) power $(POWER_RUN) doc/plots/power.png --deck-run $(POWER_DECK_RUN)

plots-model: python
	$(PYTHON) doc/plots.py --config $(CONFIG) model $(MODEL_RUN) doc/plots/model_spectrum.png doc/plots/model_linearity.png

clean:
	rm -rf build
