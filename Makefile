# alacrity-null: build and check targets. `make cal` is the main job (whole-circuit calibration
# at typical); `make test` runs the unit tests, the xschem view's check and the sign-off.
PYTHON ?= python3
# the kit and the kit's KLayout Python (it carries the klayout module), as .ci/run sets them
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
SIGNOFF ?= signoff
CONFIG := signoff/alacrity.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := crossings/crossings.toml
VVP := build/alacrity_cosim.vvp
RTL := rtl/alacrity_ctrl.sv rtl/alacrity_cosim.sv
RTL_PAIRS := rtl/alacrity_ctrl.sv rtl/alacrity_cosim2.sv
DEPS := build/deps.stamp

.PHONY: all deps rtl cal sim test unit xschem signoff mc caloffset crossings clean gds layout flow flow-bench model-blocks model-mc model-temperature model-sampled model-linearity logic datasheet

all: rtl

# Python packages that the measurement code and its tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# The controller, compiled for ngspice's d_cosim (Icarus): one pair, and two pairs for the
# bench of two macros on one controller.
VVP_PAIRS := build/alacrity_cosim_pairs2.vvp
rtl: $(VVP) $(VVP_PAIRS)
$(VVP): $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)
$(VVP_PAIRS): $(RTL_PAIRS)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL_PAIRS)

# The main job: the whole circuit calibrating itself at the typical corner.
cal: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) cal --corner typical --out build/cal

# One bench at typical while designing: make sim BENCH=trim
sim: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner typical --out build/sim-$(BENCH)

# The drawn blocks, each from its own script in layout/ on the kit's PCells. The kit's PCell
# library writes each of its modules, preprocessed, under a fixed name in the temp folder, loads
# it and deletes it, so two drawings at once (the sign-off builds its planted faults side by
# side) can delete each other's file: each drawing gets a temp folder of its own.
# The macro (layout/alacrity.py) places the drawn blocks and wires them; its abstract for place
# and route (layout/lef.py) is built from that drawing. Each block's script takes the cell's name
# after its GDS; layout/lsup.py draws lsup1 too.
BLOCKS := opamp comparator rdac ppswitch bias vdddet lsup lsup1
MACRO := alacrity
gds:
	@mkdir -p build/layout
	for block in $(BLOCKS); do \
	  script=layout/$$block.py; test $$block != lsup1 || script=layout/lsup.py; \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch $(PYTHON_EXE) $$script build/layout/$$block.gds $$block; status=$$?; \
	  rm -rf $$scratch; test $$status -eq 0 || exit 1; \
	done
	$(PYTHON_EXE) layout/$(MACRO).py build/layout/$(MACRO).gds
	$(PYTHON_EXE) layout/lef.py build/layout/$(MACRO).gds build/layout/$(MACRO).lef

# Magic's extraction of each drawn block (signoff extract, layout/extract.toml), and that
# netlist with each transistor's fingers merged, which every bench simulates
layout: gds
	for block in $(BLOCKS) $(MACRO); do \
	  $(SIGNOFF) extract layout/extract.toml $$block || exit 1; \
	  $(PYTHON) layout/reduce.py build/extracted/$$block.spice build/extracted/$${block}_reduced.spice || exit 1; \
	done

unit: deps
	$(PYTHON) -m pytest -q tests

# The xschem view: the testbench netlisted by xschem with the project's rc (xschem/xschemrc),
# one transient of it in ngspice from power-up past the second exchange, and its check
# (measure/xschem_tb.py). The schematic holds the macro's own netlists, not their extraction.
# xschem exits 0 when the rc or a tcleval block fails and leaves those lines out, so the netlist
# must show the controller's model card and the macro's include. xschem runs with a HOME of its
# own because some starts fail where HOME has no .xschem folder.
XSCHEM ?= xschem
NGSPICE ?= ngspice
XSCHEM_OUT := build/xschem
xschem: deps rtl
	@rm -rf $(XSCHEM_OUT); mkdir -p $(XSCHEM_OUT)/home/.xschem
	cd xschem && HOME=$(CURDIR)/$(XSCHEM_OUT)/home $(XSCHEM) -n -q -x -r -s --rcfile xschemrc \
	  --tcl 'set undo_type memory' -o $(CURDIR)/$(XSCHEM_OUT) --netlist_filename alacrity_tb.spice \
	  alacrity_tb.sch > $(CURDIR)/$(XSCHEM_OUT)/xschem.log 2>&1 \
	  || { cat $(CURDIR)/$(XSCHEM_OUT)/xschem.log; echo "xschem failed"; exit 1; }
	@! grep -iE "error|not found" $(XSCHEM_OUT)/xschem.log || { echo "xschem reported the above"; exit 1; }
	@grep -qF 'sim_args=["$(CURDIR)/build/alacrity_cosim.vvp"]' $(XSCHEM_OUT)/alacrity_tb.spice \
	  && grep -qF '.include $(CURDIR)/ip/alacrity.spice' $(XSCHEM_OUT)/alacrity_tb.spice \
	  || { echo "$(XSCHEM_OUT)/alacrity_tb.spice lacks the controller's model card or the macro"; exit 1; }
	cd $(XSCHEM_OUT) && OMP_NUM_THREADS=1 $(NGSPICE) -b alacrity_tb.spice > ngspice.log 2>&1 \
	  || { tail -n 40 ngspice.log; echo "ngspice failed: $(XSCHEM_OUT)/ngspice.log"; exit 1; }
	$(PYTHON) measure/xschem_tb.py $(XSCHEM_OUT)/alacrity_tb_waves.txt

# Every configuration in signoff/; each runs even when one before it failed.
signoff: deps rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Unit tests, the xschem view's check, then the sign-off on each configuration in signoff/.
test: deps rtl layout unit xschem signoff

# Mismatch outside CI: 20 fixed-seed draws of the trim and comparator benches, 4 of the cal
# bench, at each corner. Summaries in build/mc/*.log; doc/mismatch.md records them.
MC_CORNERS := typical slow_cold fast_hot
mc: deps rtl layout
	@mkdir -p build/mc
	for corner in $(MC_CORNERS); do \
	  for bench in trim comparator; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 20 --seed 1 \
	      --out build/mc/$$bench-$$corner > build/mc/$$bench-$$corner.log 2>&1 || exit 1; \
	  done; \
	  $(SIGNOFF) sim $(CONFIG) cal --corner $$corner --samples 4 --seed 1 \
	    --out build/mc/cal-$$corner > build/mc/cal-$$corner.log 2>&1 || exit 1; \
	done
	grep -h mismatch build/mc/*.log

# The large-offset cal case outside CI: the first seed whose draw gives an initial offset over
# 3 mV in the reset-only calseek bench (the cal bench's netlist, so the same draw), then the
# cal bench at that seed. Logs in build/caloffset/; doc/mismatch.md records the reading.
SEEDS := 1 2 3 4 5 6 7 8 9 10
caloffset: deps rtl layout
	@mkdir -p build/caloffset
	@for seed in $(SEEDS); do \
	  $(SIGNOFF) sim $(CONFIG) calseek --corner typical --samples 2 --seed $$seed \
	    --out build/caloffset/seek-$$seed > build/caloffset/seek-$$seed.log 2>&1 || exit 1; \
	  if grep -h "vos._init_uv =" build/caloffset/seek-$$seed/spec/calseek/*/run.log \
	    | awk '{v = $$3 < 0 ? -$$3 : $$3; if (v > 3000) found = 1} END {exit !found}'; then \
	    echo "seed $$seed"; grep -H "vos._init_uv =" build/caloffset/seek-$$seed/spec/calseek/*/run.log; \
	    $(SIGNOFF) sim $(CONFIG) cal --corner typical --samples 2 --seed $$seed \
	      --out build/caloffset/cal-$$seed > build/caloffset/cal-$$seed.log 2>&1; \
	    status=$$?; cat build/caloffset/cal-$$seed.log; exit $$status; \
	  fi; \
	done; echo "no draw over 3 mV in seeds $(SEEDS)"; exit 1

# Crossings outside CI: each block's shortest bench at the corners that the specification's
# ranges allow beyond the three of the sign-off. Logs in build/crossings/; doc/crossings.md
# records them.
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_hot_lv ss_cold_bcs ff_hot_wcs
CROSS_BENCHES := openloop loop trim rdacloop rdacop comparator lsup powerup_vdd_first powerup_vddd_first
crossings: deps rtl layout
	@mkdir -p build/crossings; rm -f build/crossings/failed.txt
	for corner in $(CROSS_CORNERS); do \
	  for bench in $(CROSS_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner \
	      --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
	      || echo "$$bench $$corner: the run failed" >> build/crossings/failed.txt; \
	  done; \
	done
	@! test -s build/crossings/failed.txt || { cat build/crossings/failed.txt; exit 1; }

# The controller through the kit's stock OpenROAD flow from a clean work folder each time (the
# flow does not track its own settings), then the flow's KLayout deck on the routed GDS. The
# deck runs without its density rules, which are judged on the assembled chip after its fill.
# The flow runs once for each pair count in FLOW_PAIRS, one after the other, each in its own
# folder build/flow/pairsN, so that two runs never share one. flow-bench prints the figures of
# the single-pair block under their own names, those of the others with the prefix pairsN_, and
# each one's area against N single controllers; build/flow/pairsN/*.log hold the tools' output.
FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
KLAYOUT ?= klayout
FLOW_WORK := $(CURDIR)/build/flow
FLOW_PAIRS := 1 4
FLOW_RESULTS = $(FLOW_WORK)/pairs$*/results/ihp-sg13g2/alacrity_ctrl/base
FLOW_DRC := $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
FLOW_RUNS := $(addprefix flow-pairs,$(FLOW_PAIRS))
FLOW_REPORTS := $(addprefix flow-report-pairs,$(FLOW_PAIRS))
.PHONY: $(FLOW_RUNS) $(FLOW_REPORTS)

flow: $(FLOW_RUNS)

$(FLOW_RUNS): flow-pairs%:
	@rm -rf $(FLOW_WORK)/pairs$*
	@mkdir -p $(FLOW_WORK)/pairs$*
	@$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK)/pairs$* \
	  NPAIRS=$* NUM_CORES=1 finish > $(FLOW_WORK)/pairs$*/flow.log 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/pairs$*/flow.log; echo "flow failed: $(FLOW_WORK)/pairs$*/flow.log"; exit 1; }
	@$(KLAYOUT) -zz -rd in_gds=$(FLOW_RESULTS)/6_final.gds -rd report_file=$(FLOW_WORK)/pairs$*/drc.lyrdb \
	  -rd densityRules=false -r $(FLOW_DRC) > $(FLOW_WORK)/pairs$*/drc.log 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/pairs$*/drc.log; echo "KLayout DRC failed: $(FLOW_WORK)/pairs$*/drc.log"; exit 1; }

$(FLOW_REPORTS): flow-report-pairs%: flow-pairs%
	@FLOW_WORK=$(FLOW_WORK)/pairs$* FLOW_HOME=$(FLOW_HOME) $(OPENROAD) -no_init -threads 1 -exit \
	  flow/report.tcl > $(FLOW_WORK)/pairs$*/report.log 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/pairs$*/report.log; echo "flow report failed: $(FLOW_WORK)/pairs$*/report.log"; exit 1; }

flow-bench: $(FLOW_REPORTS)
	@$(PYTHON) measure/bench_figures.py flow $(foreach pairs,$(FLOW_PAIRS),$(pairs)=$(FLOW_WORK)/pairs$(pairs)/figures.txt)

# The model's long records outside CI: its parameters from block runs without mismatch
# (model/records.toml), then 1000 offset draws at each corner, a -40 to 125 C ramp with one
# draw's calseek offsets at each temperature, and a fine sweep of one amp's offset over the trim.
# The draws and the ramp run for one pair and again for four pairs on one controller, and
# model-sampled checks their sampled comparator against its 10 ns loop on the first draws.
# Tables and summaries in build/records/, plots in doc/; doc/model.md records them. A record
# with a miss still writes its tables and plot, then fails.
RECORDS := build/records
RECORD_CORNERS := typical,slow_cold,fast_hot
RECORD_TEMPS := -40,0,27,55,85,105,125
model-blocks: deps rtl layout
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim model/records.toml model_blocks --corner $(RECORD_CORNERS) -j 1 \
	  --out $(RECORDS)/blocks > $(RECORDS)/blocks.log 2>&1 || { cat $(RECORDS)/blocks.log; exit 1; }

model-mc: model-blocks
	@$(PYTHON) model/records.py mc $(RECORDS)/blocks $(RECORDS)/mc; status=$$?; \
	  test $$status -le 1 || exit $$status; \
	  $(PYTHON) model/plots.py mc $(RECORDS)/mc doc/model_mc.png || exit 1; exit $$status

model-sampled: model-blocks
	$(PYTHON) model/records.py sampled $(RECORDS)/blocks $(RECORDS)/sampled

model-linearity: model-blocks
	@$(PYTHON) model/records.py linearity $(RECORDS)/blocks $(RECORDS)/linearity; status=$$?; \
	  test $$status -le 1 || exit $$status; \
	  $(PYTHON) model/plots.py linearity $(RECORDS)/linearity doc/model_linearity.png || exit 1; exit $$status

model-temperature: deps rtl layout
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim model/records.toml model_blocks --corner typical --at temp=$(RECORD_TEMPS) -j 1 \
	  --out $(RECORDS)/temperature-blocks > $(RECORDS)/temperature-blocks.log 2>&1 \
	  || { cat $(RECORDS)/temperature-blocks.log; exit 1; }
	$(SIGNOFF) sim model/records.toml calseek --corner typical --samples 4 --seed 1 --at temp=$(RECORD_TEMPS) -j 1 \
	  --out $(RECORDS)/temperature-calseek > $(RECORDS)/temperature-calseek.log 2>&1 \
	  || { cat $(RECORDS)/temperature-calseek.log; exit 1; }
	@$(PYTHON) model/records.py temperature $(RECORDS)/temperature-blocks $(RECORDS)/temperature-calseek \
	  $(RECORDS)/temperature; status=$$?; \
	  test $$status -le 1 || exit $$status; \
	  $(PYTHON) model/plots.py temperature $(RECORDS)/temperature doc/model_temperature.png || exit 1; exit $$status

# The controller's self-checking benches around the real-number model of the pair (Icarus): the
# single pair with its reset test (single), one controller serving four pairs (pairs), and the
# controller with NPAIRS = 1 and AGREE = 1 in lockstep with the single-pair controller of
# 91c71f7 under random inputs (lockstep; tests/logic/reference/make_reference.sh writes that
# controller). Each prints its misses and then "failures = N", shown here as failures_BENCH,
# and their sum is printed as failures. Only a build or load error fails the target.
# The lockstep bench is built without the model: Icarus makes a module that nothing instantiates a
# root of its own, and the model's 10 ns SENSE loop would run beside the bench for its 500 ms.
LOGIC_SOURCES := rtl/alacrity_ctrl.sv
LOGIC_BENCHES := single=tests/logic/alacrity_logic_tb.sv,model/alacrity_pair.sv \
  pairs=tests/logic/alacrity_pairs_tb.sv,model/alacrity_pair.sv \
  lockstep=tests/logic/alacrity_lockstep_tb.sv,tests/logic/reference/alacrity_ctrl_single.sv
logic:
	@mkdir -p build/logic
	@for entry in $(LOGIC_BENCHES); do \
	  bench=$${entry%%=*}; sources=$$(echo $${entry#*=} | tr , ' '); \
	  iverilog -g2012 -Wall -o build/logic/$$bench.vvp $(LOGIC_SOURCES) $$sources 2> build/logic/$$bench.build.log \
	    || { cat build/logic/$$bench.build.log; exit 1; }; \
	  vvp -n build/logic/$$bench.vvp +params=tests/cases/logic_params.txt > build/logic/$$bench.log 2>&1 \
	    || { cat build/logic/$$bench.log; echo "logic bench $$bench did not run: build/logic/$$bench.log"; exit 1; }; \
	done
	@$(PYTHON) measure/bench_figures.py logic $(foreach entry,$(LOGIC_BENCHES),$(firstword $(subst =, ,$(entry)))=build/logic/$(firstword $(subst =, ,$(entry))).log)

# The datasheet's plots (doc/*.png but the model's) from the outputs of the last `make test` in
# build/signoff/alacrity, and the drawn blocks from build/layout (lsup1 is drawn as lsup).
datasheet: deps rtl layout
	$(PYTHON) doc/plots.py build/signoff/alacrity
	for block in $(filter-out lsup1,$(BLOCKS)) $(MACRO); do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done
	$(PYTHON) layout/floorplan.py build/layout/$(MACRO).gds doc/$(MACRO)_floorplan.png

clean:
	rm -rf build
