#------------------------------------------------------------------------------
# Makefile                  brisqm: netlists, benches, layout, records, checks
#------------------------------------------------------------------------------
# from the project's root; writes only under build/ and the committed records

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := brisqm_core brisqm_tia brisqm_dac brisqm_comp brisqm_bias brisqm_por
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
SIGNOFF    := signoff
CONFIG     := signoff/brisqm.toml
# every sign-off configuration that make check runs; each locked limits file must have
# its own here (make check stops otherwise)
CONFIGS    := signoff/brisqm.toml signoff/por.toml signoff/core.toml signoff/tia.toml \
              signoff/dac.toml signoff/comp.toml signoff/bias.toml signoff/macro.toml
MACRO_SCH  := build/macro/brisqm_analog.spice

.PHONY: netlist
netlist: $(NETLISTS) $(MACRO_SCH)

# the analog macro's schematic for signoff/macro.toml: its leaves and the upper level
$(MACRO_SCH): $(NETLISTS) netlist/brisqm_analog.spice
	@mkdir -p build/macro
	cat $^ >$@

# xschem writes the top cell's .subckt and .ends as comments; restore them so that
# the file can be included as it is by the block decks under benches/cells.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem/raw $< >build/xschem/$*.xschem.txt 2>&1 || { cat build/xschem/$*.xschem.txt; exit 1; }
	@test -s build/xschem/raw/$*.spice || { echo "netlist: xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/raw/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: no .subckt $* in $@"; exit 1; }

# ---------------------------------------------------------------- logic
LOGIC_VVP := build/logic/brisqm_ctrl.vvp

.PHONY: logic-sim logic-bench
logic-sim: $(LOGIC_VVP)

$(LOGIC_VVP): rtl/brisqm_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $<

# Icarus bench of the calibration logic (design review R3, R9): prints BENCH PASS or FAIL.
logic-bench: build/logic/brisqm_ctrl_tb.vvp
	vvp -n $< | tee build/logic/bench.txt
	@grep -qx 'BENCH PASS' build/logic/bench.txt

build/logic/brisqm_ctrl_tb.vvp: rtl/brisqm_ctrl.sv rtl/tb/brisqm_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# ---------------------------------------------------------------- benches
# make tt: the whole macro in ngspice at typical, as a doubler.
# make corners: the doubler at every corner, and the mismatch bench over its seeds.
.PHONY: tt corners
tt: netlist logic-sim layout
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt

corners: netlist logic-sim layout
	$(SIGNOFF) sim $(CONFIG) doubler
	$(SIGNOFF) sim $(CONFIG) offset

# ---------------------------------------------------------------- tests and sign-off
# make test: the measurements' own tests (synthetic products, bad waveforms).
# make check: netlists, the layout, the Tcl tests, the Icarus bench, then the whole sign-off
# of every configuration, each into its own file, then the pending list; the last line
# counts the tests. Fails on a failed test or on SIGNOFF FAIL or ERROR; SIGNOFF OPEN (all
# that fails is pending) passes. The macro's configuration runs CHECK_JOBS of signoff's
# runs at once; beside it, the others run one after another, CHECK_REST_JOBS at once. A
# command bench may run two or three decks in each run. The macro's power-ups, its
# longest runs, start only once the locked rows' runs have all started, so the macro
# takes the larger share of the 8 cores (design notes, section 17).
CHECK_JOBS      ?= 6
CHECK_REST_JOBS ?= 3
.PHONY: test check
test:
	@mkdir -p build/tests
	tclsh tests/test_measure.tcl

check: netlist logic-sim layout
	@mkdir -p build/check
	@for l in signoff/*.limits.toml; do \
	    case " $(CONFIGS) " in *" $${l%.limits.toml}.toml "*) ;; \
	    *) echo "check: $${l%.limits.toml}.toml, for $$l, is not in CONFIGS"; exit 1;; esac; \
	done
	-tclsh tests/test_measure.tcl >build/check/test.txt 2>&1; cat build/check/test.txt
	-$(MAKE) --no-print-directory logic-bench >build/check/logic.txt 2>&1; cat build/check/logic.txt
	@run() { n=build/check/$$(basename $$1 .toml).txt; \
	    if test -f $$1; then $(SIGNOFF) run $$1 -j $$2 >$$n 2>&1; \
	    else echo "check: no configuration $$1" >$$n; fi; }; \
	run $(CONFIG) $(CHECK_JOBS) & \
	( for c in $(filter-out $(CONFIG),$(CONFIGS)); do run $$c $(CHECK_REST_JOBS); done ) & \
	wait
	@for c in $(CONFIGS); do cat build/check/$$(basename $$c .toml).txt; done
	@echo "---- signoff/pending"; cat signoff/pending
	tclsh scripts/check_summary.tcl build/check/test.txt build/check/logic.txt \
	    $(CONFIGS:signoff/%.toml=build/check/%.txt)

# ---------------------------------------------------------------- layout
# make layout: the core drawn by layout/brisqm_core.tcl with the kit's Magic generators.
# make pex: the drawn core's DRC, LVS, extraction and its extracted bench at every
# corner (all of signoff/core.toml, build/signoff/core); make layout-check is the same.
# make layout-png: the committed picture doc/brisqm_core_layout.png.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := build/layout/brisqm_core.gds
PYTHON_EXE ?= python3

.PHONY: layout pex layout-check layout-png
layout: $(CORE_GDS)

$(CORE_GDS): layout/brisqm_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/brisqm_core.tcl \
	    </dev/null >build/layout/magic.txt 2>&1 || { cat build/layout/magic.txt; exit 1; }
	@test -s $@ || { grep -i error build/layout/magic.txt; echo "layout: magic wrote no GDS"; exit 1; }

pex: netlist layout
	$(SIGNOFF) run signoff/core.toml

layout-check: pex

layout-png: doc/brisqm_core_layout.png

doc/brisqm_core_layout.png: $(CORE_GDS) layout/png.py
	@mkdir -p doc
	$(PYTHON_EXE) layout/png.py $< $@

# ---------------------------------------------------------------- records (outside CI)
# make cal-mc: the macro's calibration transient over the offset bench's 20 seeds at tt,
# ss_cold and ff_hot; make crossings: each block's short bench at the specification's four
# corners and at four crossings; make ideal-switch: design review R2. Each writes its page
# under doc/records.
RECORDS   := signoff/records.toml
CROSSINGS := tt,ss_cold,ss_hot,ff_hot,x_ss_cold_nomrc,x_ff_hot_lowv,x_ff_cold_highrc,x_ss_hot_lowrc
CROSS_BENCHES := bias_tb dac_tb comp_tb tia_tb core_tb coreop dc ac stability cm cal
.PHONY: cal-mc crossings ideal-switch
cal-mc: netlist logic-sim layout
	@mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) cal --out build/records/calmc >build/records/calmc.txt 2>&1 \
	    || { tail -20 build/records/calmc.txt; exit 1; }
	tclsh scripts/records.tcl calmc doc/records/cal_mc.md "make cal-mc" \
	    build/records/calmc/spec/values.csv

crossings: netlist logic-sim layout
	@mkdir -p build/records
	for b in $(CROSS_BENCHES); do \
	    $(SIGNOFF) sim $(RECORDS) $$b --corner $(CROSSINGS) --samples 0 --out build/records/x_$$b \
	        >build/records/x_$$b.txt 2>&1 || echo "crossings: $$b failed, see build/records/x_$$b.txt"; \
	done
	tclsh scripts/records.tcl crossings doc/records/crossings.md "make crossings" \
	    $(CROSS_BENCHES:%=build/records/x_%.txt)

ideal-switch: netlist
	tclsh scripts/ideal_switch.tcl doc/records/ideal_switch.md

# ---------------------------------------------------------------- model
# make model: the model bench at the specification's corners, at once (MODEL_J cores);
# each corner's parameter set build/model/brisqm_CORNER.mod and build/model/brisqm.osdi.
MODEL_DIR     := build/model
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_J       ?= 4

.PHONY: model
model: netlist logic-sim layout $(MODEL_DIR)/brisqm.osdi
	rm -f $(MODEL_DIR)/brisqm_*.mod
	$(SIGNOFF) sim $(CONFIG) model -j $(MODEL_J) --out $(MODEL_DIR)/sim
	for c in $(MODEL_CORNERS); do \
	    cp $(MODEL_DIR)/sim/spec/model/$$c/brisqm_$$c.mod $(MODEL_DIR)/ || exit 1; \
	done

$(MODEL_DIR)/brisqm.osdi: model/brisqm.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ >$(MODEL_DIR)/openvaf.txt 2>&1 || { cat $(MODEL_DIR)/openvaf.txt; exit 1; }

# ---------------------------------------------------------------- curves and mixing records
# make curves: the datasheet's typical curves at tt on the macro with its drawn core, two
# benches at a time; PNGs and their gnuplot scripts in doc/curves, page doc/records/curves.md.
CURVE_BENCHES := dc_family ac doubler wakeup noise
.PHONY: curves
curves: netlist logic-sim layout
	@command -v gnuplot >/dev/null || { echo "make curves: gnuplot is missing (apt-get install -y gnuplot-nox)"; exit 1; }
	@rm -rf build/curves
	@mkdir -p build/curves
	$(MAKE) --no-print-directory -j2 $(CURVE_BENCHES:%=build/curves/%.txt)
	tclsh scripts/curves.tcl doc/records/curves.md "make curves" build/curves doc/curves

build/curves/%.txt:
	$(SIGNOFF) sim $(RECORDS) $* --corner tt --out build/curves/$* >$@.part 2>&1 \
	    || { tail -20 $@.part; echo "make curves: bench $* failed, see $@.part"; exit 1; }
	@mv $@.part $@

# make mix-long: the model (make model) through the 10 kHz x 1 kHz and 25 kHz x 1 kHz
# mixing records at each corner; page doc/records/mix_long.md and its spectrum plot.
.PHONY: mix-long
mix-long:
	@for f in $(MODEL_DIR)/brisqm.osdi $(MODEL_CORNERS:%=$(MODEL_DIR)/brisqm_%.mod); do \
	    test -s $$f || { echo "make mix-long: no $$f; run make model first"; exit 1; }; \
	done
	@command -v gnuplot >/dev/null || { echo "make mix-long: gnuplot is missing (apt-get install -y gnuplot-nox)"; exit 1; }
	tclsh scripts/mix_long.tcl doc/records/mix_long.md "make mix-long" $(MODEL_DIR) build/mix_long

# ---------------------------------------------------------------- logic flow
# make logic: the Icarus bench, then the ORFS flow of brisqm_ctrl on sky130hd and its
# OpenSTA timing at three libraries (flow/flow.tcl, in build/flow).
.PHONY: logic
logic: logic-bench
	tclsh flow/flow.tcl
