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

.PHONY: test rtl-check logic-figures cosim layout extraction layout-plot sine staircase calibration ripple ripple_100mv \
        residue_jump sh_linearity comparator comparator_supply clkgen chain diode_step stage1_gain \
        calibration_minus2 calibration_plus2 cal_steps cal_steps_corners cal_steps_mismatch staircase_mismatch \
        trim_steps integration integration_bypass crossings hold_kick clean

# ----------------------------------------------------------------------------
# Tests: measurement code and logic
# ----------------------------------------------------------------------------

test: rtl-check
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Logic testbenches
# ----------------------------------------------------------------------------

rtl-check: $(RTL_BUILD)/tb_adc_digital.vvp $(RTL_BUILD)/tb_adc_digital_reset.vvp $(CASES)
	$(VVP) -n $(RTL_BUILD)/tb_adc_digital.vvp +cases=$(CASES) +strict
	$(VVP) -n $(RTL_BUILD)/tb_adc_digital_reset.vvp +strict

# Prints the figures of both benches and leaves judging them to the sign-off
# rows, so a failing bench still reports its failure count.
logic-figures: $(RTL_BUILD)/tb_adc_digital.vvp $(RTL_BUILD)/tb_adc_digital_reset.vvp $(CASES)
	-$(VVP) -n $(RTL_BUILD)/tb_adc_digital.vvp +cases=$(CASES)
	-$(VVP) -n $(RTL_BUILD)/tb_adc_digital_reset.vvp

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL) $<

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
# Single runs of the sign-off benches at one corner, and block benches kept
# out of CI (results in the README and doc/)
# ----------------------------------------------------------------------------

CORNER ?= tt_027C_1v80
SEED   ?= 1
SWEEPS := signoff/long/sweeps.toml

sine staircase calibration ripple ripple_100mv residue_jump sh_linearity: cosim extraction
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

# two fixed mismatch draws at ss -40 C 1.71 V, one run each at a time
staircase_mismatch: cosim extraction
	signoff sim $(SWEEPS) $@ --corner ss_n40C_1v71 --samples 2 --seed $(SEED) -j 2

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
