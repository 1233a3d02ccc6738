# ============================================================================
# Makefile: build and check targets
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
BUILD    ?= build

RTL         := rtl/adc_digital.sv
CASES       := tests/cases/calibration_trim.txt
RTL_BUILD   := $(BUILD)/rtl
COSIM_BUILD := $(BUILD)/cosim
LAYOUT_BUILD := $(BUILD)/layout
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: test rtl-check logic-figures model-parameters cosim layout extraction layout-plot sine staircase model ripple ripple_100mv \
        residue_jump sh_linearity comparator comparator_supply clkgen chain diode_step stage1_gain \
        calibration_minus2 calibration_plus2 cal_steps cal_steps_corners cal_steps_mismatch staircase_mismatch \
        decomposition latch_edges \
        trim_steps integration integration_bypass crossings hold_kick clean

# ----------------------------------------------------------------------------
# Tests: measurement code and logic
# ----------------------------------------------------------------------------

test: rtl-check
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Logic testbenches
# ----------------------------------------------------------------------------

# The model bench is built once a corner, with that corner's parameter
# folder on the include path.
MODEL         := model/adc_model.sv
MODEL_CASES   := tests/cases/model
MODEL_CORNERS := tt_027C_1v80 ss_n40C_1v71 ff_125C_1v89
MODEL_LOGIC   := $(MODEL_CORNERS:%=$(RTL_BUILD)/model/%/tb_model_logic.vvp)

rtl-check: $(RTL_BUILD)/tb_adc_digital.vvp $(RTL_BUILD)/tb_adc_digital_reset.vvp $(MODEL_LOGIC) $(CASES)
	$(VVP) -n $(RTL_BUILD)/tb_adc_digital.vvp +cases=$(CASES) +strict
	$(VVP) -n $(RTL_BUILD)/tb_adc_digital_reset.vvp +strict
	for corner in $(MODEL_CORNERS); do \
	    $(VVP) -n $(RTL_BUILD)/model/$$corner/tb_model_logic.vvp +corner=$$corner +strict || exit 1; \
	done

# Prints the figures of the benches and leaves judging them to the sign-off
# rows, so a failing bench still reports its failure count. bench_failures
# adds the stand-in bench's case_failures to the model bench's
# corner_failures at every corner. It is withheld, and the target fails, when
# a run ends abnormally or does not print its count exactly once.
logic-figures: $(RTL_BUILD)/tb_adc_digital.vvp $(RTL_BUILD)/tb_adc_digital_reset.vvp $(MODEL_LOGIC) $(CASES)
	-$(VVP) -n $(RTL_BUILD)/tb_adc_digital_reset.vvp
	@total=0; missing=0; \
	tally() { \
	    log=$$1; name=$$2; shift 2; \
	    $(VVP) -n "$$@" >$$log 2>&1 || missing=1; \
	    cat $$log; \
	    count=$$(awk -v name=$$name '$$1 == name && $$2 == "=" && NF == 3 && $$3 ~ /^[0-9]+$$/ { n++; value = $$3 } \
	                                 END { if (n != 1) exit 1; print value }' $$log) \
	        && total=$$((total + count)) || missing=1; \
	}; \
	tally $(RTL_BUILD)/tb_adc_digital.log case_failures $(RTL_BUILD)/tb_adc_digital.vvp +cases=$(CASES); \
	for corner in $(MODEL_CORNERS); do \
	    tally $(RTL_BUILD)/model/$$corner/tb_model_logic.log corner_failures \
	          $(RTL_BUILD)/model/$$corner/tb_model_logic.vvp +corner=$$corner; \
	done; \
	if [ $$missing -ne 0 ]; then echo "logic-figures: a run ended abnormally or printed no failure count" >&2; exit 1; fi; \
	echo "bench_failures = $$total"

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL) $<

$(MODEL_LOGIC): $(RTL_BUILD)/model/%/tb_model_logic.vvp: tests/rtl/tb_model_logic.sv $(RTL) $(MODEL) \
                $(MODEL_CASES)/%/model_parameters.svh
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I $(MODEL_CASES)/$* -s tb_model_logic -o $@ $(RTL) $(MODEL) $<

$(CASES): tests/rtl/calibration_cases.py python/rawcurrent/calibration.py
	PYTHONPATH=python $(PYTHON) tests/rtl/calibration_cases.py $@

# ----------------------------------------------------------------------------
# Logic for ngspice d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM_BUILD)/adc_digital.vvp

$(COSIM_BUILD)/adc_digital.vvp: benches/cosim/adc_digital_cosim.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s adc_digital_cosim -o $@ $(RTL) $<

# ----------------------------------------------------------------------------
# Model parameters of the logic bench
# ----------------------------------------------------------------------------

# The model bench at each corner, and its fitted parameters copied to the
# logic bench's cases
MODEL_OUT := $(BUILD)/signoff/model
model-parameters: cosim extraction
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/adc.toml model --corner $$corner --out $(MODEL_OUT)/$$corner || exit 1; \
	    mkdir -p $(MODEL_CASES)/$$corner; \
	    cp $(MODEL_OUT)/$$corner/spec/model/$$corner/model/model_parameters.svh $(MODEL_CASES)/$$corner/; \
	done

# ----------------------------------------------------------------------------
# OpenROAD flow of the logic
# ----------------------------------------------------------------------------

FLOW_BUILD ?= $(BUILD)/flow

.PHONY: flow
flow:
	bash flow/run.sh $(FLOW_BUILD)

# ----------------------------------------------------------------------------
# Layout of the stage-1 sample-and-hold core
# ----------------------------------------------------------------------------

# Magic runs in the build folder, where it writes the generated device cells.
layout: $(LAYOUT_BUILD)/sh_core.gds

# The converter benches simulate the core from sh_core_merged.spice: signoff's
# extraction of the drawn core (build/extracted/sh_core.spice) with its
# parallel fingers merged and its shorted dummies dropped. It is a target of
# its own because the extraction refuses a layout that does not match its
# schematic, and the layout fault of signoff/sh_core.toml must reach LVS.
extraction: $(LAYOUT_BUILD)/sh_core_merged.spice

$(LAYOUT_BUILD)/sh_core.gds: layout/sh_core.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sh_core.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	! grep -E "wrong # args|invalid command name|can't read|can't use|syntax error|expected .* but got" $(@D)/magic.log
	test -s $@

$(LAYOUT_BUILD)/sh_core_merged.spice: $(LAYOUT_BUILD)/sh_core.gds layout/merge_fingers.py python/rawcurrent/fingers.py
	signoff extract signoff/sh_core.toml sh_core
	$(PYTHON) layout/merge_fingers.py build/extracted/sh_core.spice $@

# PNG of the drawn core for the documentation
layout-plot: doc/sh_core_layout.png

doc/sh_core_layout.png: layout/plot_sh_core.py $(LAYOUT_BUILD)/sh_core.gds
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_sh_core.py $(LAYOUT_BUILD)/sh_core.gds $@

# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

RUN ?= build/signoff/adc

.PHONY: plots
plots:
	$(PYTHON) doc/plot_results.py $(RUN) doc

# ----------------------------------------------------------------------------
# Single runs of the sign-off benches at one corner, and block benches kept
# out of CI (results in the README and doc/)
# ----------------------------------------------------------------------------

CORNER ?= tt_027C_1v80
SEED   ?= 1
JOBS   ?= 4
SWEEPS := signoff/long/sweeps.toml

sine staircase ripple ripple_100mv sh_linearity model: cosim extraction
	signoff sim signoff/adc.toml $@ --corner $(CORNER)

comparator comparator_supply clkgen chain diode_step stage1_gain calibration_minus2 calibration_plus2 cal_steps: cosim extraction
	signoff sim $(SWEEPS) $@ --corner $(CORNER)

# the calibration currents at the three corners and the two crossings, one
# folder a point
CAL_STEPS_OUT := $(BUILD)/signoff/cal_steps
cal_steps_corners: extraction
	signoff sim $(SWEEPS) cal_steps --corner tt_027C_1v80 --out $(CAL_STEPS_OUT)/tt_027C_1v80
	signoff sim $(SWEEPS) cal_steps --corner ss_n40C_1v71 --out $(CAL_STEPS_OUT)/ss_n40C_1v71
	signoff sim $(SWEEPS) cal_steps --corner ff_125C_1v89 --out $(CAL_STEPS_OUT)/ff_125C_1v89
	signoff sim $(SWEEPS) cal_steps --corner ss_n40C_1v71 --at temp=125 --out $(CAL_STEPS_OUT)/ss_125C_1v71
	signoff sim $(SWEEPS) cal_steps --corner ff_125C_1v89 --at vdd=1.71 --at temp=-40 --out $(CAL_STEPS_OUT)/ff_n40C_1v71

# 20 fixed mismatch draws of the calibration currents at tt, two at a time
cal_steps_mismatch: extraction
	signoff sim $(SWEEPS) cal_steps --corner tt_027C_1v80 --samples 20 -j 2 --out $(BUILD)/signoff/cal_steps_mismatch

# the residue_jump rows, kept out of CI: three fixed mismatch draws at each
# sign-off corner, JOBS runs at a time (4 unless given)
RESIDUE_JUMP_OUT := $(BUILD)/signoff/residue_jump
residue_jump: extraction
	signoff sim $(SWEEPS) $@ -j $(JOBS) --out $(RESIDUE_JUMP_OUT)

# two fixed mismatch draws at tt and at ss -40 C 1.71 V, all four runs at a
# time, one folder a corner
STAIRCASE_MISMATCH_OUT := $(BUILD)/signoff/staircase_mismatch
staircase_mismatch: cosim extraction
	signoff sim $(SWEEPS) $@ --corner tt_027C_1v80 --samples 2 --seed $(SEED) -j 2 \
	    --out $(STAIRCASE_MISMATCH_OUT)/tt_027C_1v80 & typical=$$!; \
	signoff sim $(SWEEPS) $@ --corner ss_n40C_1v71 --samples 2 --seed $(SEED) -j 2 \
	    --out $(STAIRCASE_MISMATCH_OUT)/ss_n40C_1v71; slow=$$?; \
	wait $$typical; typical=$$?; [ $$typical -eq 0 ] && [ $$slow -eq 0 ]

# the mismatch terms of four stages and the flash at 20 fixed draws at tt, JOBS
# runs at a time (4 unless given), then each term's spread against its budget
DECOMPOSITION_OUT := $(BUILD)/signoff/decomposition
decomposition: extraction
	signoff sim $(SWEEPS) $@ --corner tt_027C_1v80 --samples 20 -j $(JOBS) --out $(DECOMPOSITION_OUT)
	$(PYTHON) benches/decomposition_table.py $(DECOMPOSITION_OUT) --draws 20

# stage-1 jump over the 32 trim codes at 20 fixed draws at tt, two runs at a
# time, then the smallest and largest step over the draws
TRIM_STEPS_OUT := $(BUILD)/signoff/trim_steps
trim_steps: extraction
	signoff sim $(SWEEPS) $@ --corner tt_027C_1v80 --samples 20 -j 2 --out $(TRIM_STEPS_OUT)
	$(PYTHON) benches/trim_steps.py $(TRIM_STEPS_OUT) --draws 20

# trapezoidal rule and gear, each at reltol 1e-3 and 1e-4, without device
# bypass, two runs at a time
integration: cosim extraction
	signoff sim $(SWEEPS) $@ --corner $(CORNER) --at gear=0,1 --at tolerance=1e-3,1e-4 --at bypass=0 -j 2 \
	    --out $(BUILD)/signoff/integration

# gear at reltol 1e-3 without and with device bypass, side by side
integration_bypass: cosim extraction
	signoff sim $(SWEEPS) integration --corner $(CORNER) --at bypass=0,1 -j 2 \
	    --out $(BUILD)/signoff/integration_bypass

# the shortest bench of each block at the corner crossings and with the
# passives against the transistors, one folder a point; a point with a missed
# row does not stop the others
CROSSING_BENCHES := sh_linearity stage1_gain comparator clkgen
CROSSINGS_OUT    := $(BUILD)/signoff/crossings
crossings: cosim extraction
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_n40C_1v71 -j 4 --out $(CROSSINGS_OUT)/ss_n40C_1v71
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ff_125C_1v89 --at vdd=1.71 -j 4 --out $(CROSSINGS_OUT)/ff_125C_1v71
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_n40C_1v71 --at temp=125 -j 4 --out $(CROSSINGS_OUT)/ss_125C_1v71
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ff_125C_1v89 --at vdd=1.71 --at temp=-40 -j 4 \
	    --out $(CROSSINGS_OUT)/ff_n40C_1v71
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_n40C_1v71_rclow -j 4 --out $(CROSSINGS_OUT)/ss_n40C_1v71_rclow
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ff_125C_1v89_rchigh -j 4 --out $(CROSSINGS_OUT)/ff_125C_1v89_rchigh

# the comparator bench with its latch clock's edges at 0.1, 1 and 3 ns, at ff
# 125 C 1.89 V and ss -40 C 1.71 V, three runs at a time (design failure 34)
LATCH_EDGES_OUT := $(BUILD)/signoff/latch_edges
latch_edges: extraction
	signoff sim $(SWEEPS) comparator --corner ff_125C_1v89 --at tedge=0.1n,1n,3n -j 3 --out $(LATCH_EDGES_OUT)/ff_125C_1v89
	signoff sim $(SWEEPS) comparator --corner ss_n40C_1v71 --at tedge=0.1n,1n,3n -j 3 --out $(LATCH_EDGES_OUT)/ss_n40C_1v71

# the held value of a stage against an input step right after its hold edge,
# on the extracted core and on the schematic, printed side by side
HOLD_KICK_OUT := $(BUILD)/signoff/hold_kick/$(CORNER)
hold_kick: extraction
	signoff sim signoff/adc.toml hold_kick --corner $(CORNER) --out $(HOLD_KICK_OUT)/extracted
	signoff sim signoff/adc.toml hold_kick --corner $(CORNER) --schematic --out $(HOLD_KICK_OUT)/schematic
	@awk 'FNR == 1 { view++ } /^[a-z_]+ = / { value[view, $$1] = $$3; if (view == 1) names[++count] = $$1 } \
	     END { printf "%-22s %12s %12s\n", "$(CORNER)", "extracted", "schematic"; \
	           for (i = 1; i <= count; i++) printf "%-22s %12s %12s\n", names[i], value[1, names[i]], value[2, names[i]] }' \
	    $(HOLD_KICK_OUT)/extracted/spec/hold_kick/$(CORNER)/run.log \
	    $(HOLD_KICK_OUT)/schematic/spec/hold_kick/$(CORNER)/run.log

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
