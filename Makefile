PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_MODELS := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
LOGIC := build/logic

.PHONY: all setup channel test logic logic-test logic-bench logic-table clean-logic logic-flow flow-bench layout layout-png crossings datasheet-plots

all: logic layout

# SET-UP
# Python packages that the figures and the model import.
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
# The channel bench at the typical corner, with its three row decisions.
channel: setup logic layout
	signoff sim signoff/bronze_spot.toml channel --corner tt --samples 0
	cat build/signoff/bronze_spot.sim.channel/spec/channel/tt/post.log

# SLICE LAYOUT
# The drawn slice from the kit's PCells. It takes seconds, so it is always redrawn.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/slice_layout.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/slice_png.py

# TESTS
test: setup logic
	python3 -m unittest discover -s tests
	$(MAKE) logic-test

# LOGIC VIEWS
RTL := $(sort $(wildcard rtl/*.sv))

# channel_logic.vvp feeds d_cosim in circuits/logic_cosim.sp, logic_tr.sp is
# the same netlist as kit cells for the supply and power-down benches, and
# logic_xspice.sp is it again as ngspice's digital primitives for the long benches.
logic: $(LOGIC)/channel_logic.vvp $(LOGIC)/logic_tr.sp $(LOGIC)/logic_xspice.sp

$(LOGIC)/channel_logic.v $(LOGIC)/channel_logic.json &: $(RTL) scripts/synth_logic.tcl
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -c scripts/synth_logic.tcl

# Icarus apologises for every ifnone path in the kit's models, so its
# messages go to a log that is shown only on failure.
$(LOGIC)/channel_logic.vvp: $(LOGIC)/channel_logic.v
	iverilog -o $@ -s channel_logic $(CELL_MODELS) $< 2> $(LOGIC)/cosim.iverilog.log \
	  || { cat $(LOGIC)/cosim.iverilog.log; false; }

$(LOGIC)/logic_tr.sp: $(LOGIC)/channel_logic.json scripts/logic_spice.py
	python3 scripts/logic_spice.py $< $@

$(LOGIC)/logic_xspice.sp: $(LOGIC)/channel_logic.json scripts/logic_xspice.py scripts/logic_spice.py $(KIT_LIBERTY)
	python3 scripts/logic_xspice.py $< $@ --liberty $(KIT_LIBERTY)

# TESTBENCH
# The same bench runs on the RTL and on the synthesised netlist. Its stand-in
# channel takes its tables from channel_model.svh, which is committed.
TB := tests/logic/channel_logic_tb.sv
TB_MODEL := tests/logic/channel_model.svh

$(LOGIC)/tb_rtl.vvp: $(RTL) $(TB) $(TB_MODEL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -I tests/logic -o $@ -s channel_logic_tb $(RTL) $(TB) $(CELL_MODELS) 2> $(LOGIC)/tb_rtl.iverilog.log \
	  || { cat $(LOGIC)/tb_rtl.iverilog.log; false; }

$(LOGIC)/tb_gate.vvp: $(LOGIC)/channel_logic.v $(TB) $(TB_MODEL)
	iverilog -g2012 -I tests/logic -o $@ -s channel_logic_tb $(CELL_MODELS) $(LOGIC)/channel_logic.v $(TB) 2> $(LOGIC)/tb_gate.iverilog.log \
	  || { cat $(LOGIC)/tb_gate.iverilog.log; false; }

# Tables of the stand-in channel from a record of the channel model, for
# example make logic-table MODEL_JSON=build/signoff/NAME/spec/model/tt/model.json.
logic-table:
	@test -n "$(MODEL_JSON)" || { echo "make logic-table MODEL_JSON=<the model's model.json>"; false; }
	python3 -m bronze_spot.logic_table $(MODEL_JSON) $(TB_MODEL)

logic-test: $(LOGIC)/tb_rtl.vvp $(LOGIC)/tb_gate.vvp
	for view in rtl gate; do \
	  echo "channel_logic_tb on the $$view view"; \
	  vvp -n $(LOGIC)/tb_$$view.vvp > $(LOGIC)/tb_$$view.log || exit 1; \
	  grep -E '^(case|FAIL|UNKNOWN|model|failures|reset_unknowns)' $(LOGIC)/tb_$$view.log; \
	  grep -q '^failures = 0$$' $(LOGIC)/tb_$$view.log || exit 1; \
	  grep -q '^reset_unknowns = 0$$' $(LOGIC)/tb_$$view.log || exit 1; \
	done

# Figures for the logic rows of the sign-off: the worse of the two views.
logic-bench: $(LOGIC)/tb_rtl.vvp $(LOGIC)/tb_gate.vvp
	for view in rtl gate; do vvp -n $(LOGIC)/tb_$$view.vvp > $(LOGIC)/tb_$$view.log || exit 1; done
	python3 -m bronze_spot.logic_bench $(LOGIC)/tb_rtl.log $(LOGIC)/tb_gate.log

clean-logic:
	rm -rf $(LOGIC)

# PLACE AND ROUTE
# The stock ORFS flow on rtl/, then OpenSTA at its slow and fast corners. Under
# signoff the work goes to the run's own folder.
FLOW_WORK = $(or $(SIGNOFF_DIR),build/flow)

logic-flow:
	scripts/logic_flow.sh $(FLOW_WORK)

flow-bench: logic-flow
	python3 -m bronze_spot.flow_report $(FLOW_WORK)

# DATASHEET
# The plots in doc/plots/ and the results table, from the out folder of one whole
# sign-off run. RUN_NAME names that run in each plot (RUN_NAME="CI run on 82e6836").
RUN_OUT ?= build/signoff/bronze_spot

datasheet-plots: setup
	$(if $(RUN_NAME),,$(error give RUN_NAME, the run that $(RUN_OUT) holds))
	python3 scripts/datasheet_plots.py $(RUN_OUT) --run "$(RUN_NAME)" --table

# CROSSINGS
# Each block's shortest bench once at every crossing of the specification's ranges,
# outside CI. The figures go to build/crossings/, and doc/crossings.md records them.
CROSSING_CORNERS := slow_cold fast_hot_low ss_bcs_passives ff_wcs_passives shifter_low_high shifter_high_low
CROSSING_BENCHES := startup shifters clamp slice epsilon

crossings: setup logic layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1; \
	    tail -n 3 build/crossings/$$bench.$$corner.log; \
	  done; \
	done
	signoff sim crossings/crossings.toml epsilon_code_in_use --corner tt --at vdd=3.0,3.3,3.6 \
	  > build/crossings/epsilon_code_in_use.tt.log 2>&1; tail -n 5 build/crossings/epsilon_code_in_use.tt.log
	signoff sim crossings/crossings.toml delay --corner ss_hot_low \
	  > build/crossings/delay.ss_hot_low.log 2>&1; tail -n 3 build/crossings/delay.ss_hot_low.log
	for corner in $(CROSSING_CORNERS) ss_hot_low tt; do \
	  signoff sim crossings/crossings.toml release --corner $$corner \
	    > build/crossings/release.$$corner.log 2>&1; \
	  tail -n 2 build/crossings/release.$$corner.log; \
	done
