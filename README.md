# rawcurrent-adc

rawcurrent-adc is a 6-bit, 20 MS/s current-input pipelined ADC for SKY130. It
digitizes the differential inductor-current sense signal of a buck controller,
±64 uA full scale (2 uA LSB), for the digital current loop beside the DPWM and
compensator logic. The signal path is current-mode from the pins to the last
comparator: four 1.5-bit switched-current stages and a 2-bit flash. The
sample-and-hold is a differential current memory, so the switch charge lands on
both memory gates alike and cancels in the difference. Stage 1's gain mirror is
trimmed at power-up by a 5-bit current DAC (-3.8 to +3.6 % at tt in 31 steps),
found by an on-chip binary search over eight calibration currents. Supply is
1.71 to 1.89 V over -40 to 125 C.

## 1. Block diagram

```
           iref ──► bias ──► vbn vbp vcp vcn vcpl vcnw vbd (to every block)
           clk  ──► clkgen ─► ph1/ph2, lat1/lat2, dac1/dac2, clkl
                                                     ┌──────────────┐
 inp ──┬──► stage1 ──► stage ──► stage ──► stage ──► │ flash (2 bit)│
 inn ──┤     │ trim      │         │         │       └──────┬───────┘
       │     │ force     │         │         │              │
  cal_dac    s1a s1b     s2a s2b   s3a s3b   s4a s4b        f1 f2 f3
 (cal_en,k)  │           │         │         │              │
             └───────────┴─────────┴─────────┴──────────────┴──► adc_digital
                                                                 (align, correct,
          trim[4:0], cal_en, cal_k, force_en, force_hi ◄──────── calibrate) ──► code[5:0]
```

Each stage holds a sample-and-hold (`sh_core`, `sh_out`), two latched current
comparators at +16 and -16 uA, and a residue cell with two 16 uA DAC units and a
gain-2 wide-swing mirror whose common mode is returned through a replica.

Power-up: hold `rst_n` low until 700 ns after the supply and the 20 uA
reference are up, with the clock running for at least the last four periods
of it. The bias of the DAC units and the
calibration currents settle in that time; with reset released 210 ns after
the supply, the first forced conversions of the trim search read up to 8
back-end codes off and the search went astray (design failure 27). The search
then takes 97 clock cycles from reset release to `cal_done`.

## 2. Results

The rawcurrent-adc datasheet (section 5) holds the full table, which gives
every row of the specification with its limit, its figure at each corner, its
source and the run that made it. `doc/results_table.py` generates that table from a
sign-off run folder, and `make plots` draws the datasheet's plots from it.
The headline figures below are the same numbers. They come from `signoff run
signoff/adc.toml` and `signoff run signoff/sh_core.toml` inside the
clean-clone `.ci/run` of commit 57cf3d5 (empty HOME, 8 cores, 5181 s, exit
0: SIGNOFF OPEN on adc with calibration_trim and residue_jump under their
pending rows, SIGNOFF PASS on sh_core). The residue_jump rows have no bench in
the sign-off, for their run time, and `make residue_jump` has not been run on
the present circuit. Every converter bench simulates the drawn stage-1 S/H core as
extracted from its layout, with its parallel fingers merged into multiplied
devices and its shorted dummies dropped (design failure 32), the kit's
standard cells as extracted from the kit's layouts, and the other cells as
schematics, with the logic in Icarus inside ngspice (d_cosim), gear
integration at reltol 1e-3 and no device bypass (integration settings,
sections 3 and 5). Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints, and in the datasheet's section 7.

Each bench simulates every run that its figures read. The staircase bench
calibrates in its own run from the supply ramp, as the chip does at power-up,
and then places the transitions near both ends of the range in 0.5 uA steps.
Those more than 48 uA from zero lie on their places at ff 125 C 1.89 V and
within 0.5 uA at tt and ss. The replay that predicts the trim runs the
search bit by bit on block runs of the back end, fed with stage 1's held
residues in the converter's order (start-up calibration note, section 8). At
the crossing ff 125 C 1.71 V (`signoff sim signoff/adc.toml staircase
--corner ff_125C_1v89 --at vdd=1.71` at commit f168fee, the present circuit)
the staircase returns 64 codes at 0 LSB with every transition more than
48 uA from zero on its place, and the converter ends at trim 24 against 26
from the replay (2 steps, calibration_trim missed there).

| Row | Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| staircase_error | worst code error, 64-step staircase, calibrated trim | 0 | 0 | 0 | ≤ 1 LSB | transistors (extracted sh_core) |
| staircase_codes | distinct codes of the staircase | 64 | 64 | 64 (transitions from ±50 to ±62 uA on their places) | ≥ 64 | same |
| ripple_deviation, ripple_sigma | 50 mV p-p 3.7 MHz on the supply, worst deviation and standard deviation of 64 codes (LSB) | 0, 0 | 0, 0 | 0, 0 | ≤ 1 LSB, ≤ 0.35 LSB | same |
| ripple_100mv_deviation, ripple_100mv_sigma | the same at 100 mV p-p (stretch) | 0, 0 | 0, 0 | 0, 0 | ≤ 1 LSB, ≤ 0.35 LSB | same |
| residue_jump | stage-1 residue jump against half the back end's span, calibrated trim, samples 1 to 3 (%) | not run on the present circuit | | | ≤ 1 % (missed before, pending) | transistors, mismatch (`make residue_jump`) |
| residue_jump_uncalibrated | the same at trim 16 before calibration (printed only) | not run on the present circuit | | | none (pending) | same |
| conversion_tt | SNDR, 0.9375 MHz sine, 64 points | 37.662 dB | | | ≥ 32 dB | transistors |
| power | supply power at 20 MS/s | 8.2948 mW | | | ≤ 15 mW | transistors |
| calibration_cycles | reset release to calibration done, in the staircase run | 97 | 97 | 97 | ≤ 100 cycles | transistors with the logic |
| calibration_trim | trim against the trim predicted from block runs (steps); converter trims 18, 22, 22 | 0 | 2 (missed, pending) | 0 | ≤ 1 step | same |
| sh_linearity | stage-1 S/H deviation from a best-fit line over ±64 uA (uA) | 0.047 | 0.0463 | 0.0482 (0.0472 in the core's own configuration) | ≤ 0.5 uA | extracted sh_core (both configurations) |
| linearity_missing, linearity_dnl, linearity_inl | missing codes, worst DNL and INL (LSB) on a full-scale ramp | 0, 0.1163, 0.0967 | 0, 0.1808, 0.1401 | 0, 0.1202, 0.1505 | 0, ≤ 0.5, ≤ 1 | model |
| sndr, sndr_stretch | SNDR near 1 MHz, 4096 points | 37.049 dB | 36.791 dB | 37.245 dB | ≥ 34 dB, ≥ 36 dB | model |
| model_agreement | worst code difference, model against transistors, staircase | 0 | 0 | 0 | ≤ 1 LSB | model and transistors |
| logic_bench, logic_reset | bench failures, unknown outputs in the reset test | 0, 0 | | | 0, 0 | logic (Icarus) |
| flow_violations, flow_setup, flow_hold | violations, worst setup and hold slack (ns) | 0, 9.9718, 0.2237 | | | 0, ≥ 0, ≥ 0 | logic, OpenROAD flow |
| drawn core | DRC, LVS, area | no violation, 10 devices and 10 ports match, 1124.14 um² | | | | layout |

The figures below lie outside the rows of the specification. Each names its
run, and "sign-off run" here is `signoff run` inside the clean-clone
`.ci/run` of commit ab405b4, with an empty HOME, on an 8-core machine.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Full-scale error, amplitude of a sine fit against 30.00 codes for ±60 uA | 0.70 % (tt; codes 1 to 62, trim 18) in the clean-clone `.ci/run` of commit 57cf3d5; 0.80 % (trim 16) in the runs of commits 277cdfc, 90cd3ee and e1f8d38, before the upper copy cascodes; over its budget in all | 0.3 % budget (design review) | extracted core, kit cells extracted (57cf3d5), the rest schematic, with the logic | sine bench, `.ci/run` of commits 57cf3d5, 277cdfc, 90cd3ee and e1f8d38 |
| Full-scale error from the stage-1 DAC jump referred to the input | 0.00, 0.20, 0.17 % (tt, ss, ff); 0.233, 0.172, 0.241, -0.064 % at ss -40 C 1.71 V, ff 125 C 1.71 V, ss 125 C 1.71 V, ff -40 C 1.71 V; 0.318 % (over its budget) and -0.267 % with the passives against the transistors | 0.3 % budget (design review) | stage 1 tracking into stage 2: schematic at the corners, extracted core at the crossings | `make stage1_gain` at commit 4dc2af7 (corners); `make crossings` at commit 0bf613e (corner crossings, section 2) |
| Residue gain of a stage at trim 16 | 2.016, 1.999, 1.990 (tt, ss, ff); 1.990 to 2.008 at the crossings, 1.9835 at ff 125 C 1.71 V | 2 ± 0.5 % (design target) | stage 1 tracking into stage 2: schematic at the corners, extracted core at the crossings | `make stage1_gain` at commit 4dc2af7 (corners); `make crossings` at commit 0bf613e (corner crossings, section 2) |
| Calibrated trim code, staircase | 18, 22, 22 (tt, ss, ff) and 24 at ff 125 C 1.71 V with the calibration in the staircase's own run (commit 57cf3d5; `signoff sim` at f168fee for the crossing); 16, 21, 21 before the upper copy cascodes (commit e1f8d38) |  | extracted core, kit cells extracted, the rest schematic, with the logic | staircase bench, `.ci/run` of commits 57cf3d5 and e1f8d38 |
| Staircase with mismatch, two fixed draws, calibrated trim | tt 3 and 1 LSB, 61 and 63 codes, trims 13 and 21; ss -40 C 1.71 V 4 and 2 LSB, 55 and 54 codes, trims 18 and 31 (missed, pending; mismatch note, section 6). With the first-cut comparator (commit 0bf613e) ss read 4 and 2 LSB, 54 and 50 codes, trims 20 and 31 | 1 LSB, 64 codes | extracted core, the rest schematic, with the logic | `make staircase_mismatch` at commit ec95431 |
| Trim against the trim predicted from block runs at the same corner | converter 18, 22, 22 against predicted 18, 24, 22 (tt, ss, ff): 0, 2, 0 steps (ss missed, pending); 24 against 26 at ff 125 C 1.71 V (converter from `signoff sim` at f168fee, replay run on its block runs with the code of 57cf3d5). Before the upper copy cascodes and the replay of the search: 16, 21, 21 against 16, 23, 20 (e1f8d38) | 1 step | extracted core, kit cells extracted, the rest schematic, with the logic; prediction from block runs | staircase bench, `.ci/run` of commits 57cf3d5 and e1f8d38 (calibration note, sections 5 and 8) |
| residue_jump with the end windows of the back end at 4 uA steps | the trims and jumps of every draw are those of the 2 uA steps, and the first and last transitions moved by up to 0.36 uA (ss seed 2 last transition 69.92 to 70.27 uA), more than the 0.08 uA brackets: ss seeds 1 to 3 read 0.9992, 0.5955 and 0.6453 % against 1.019, 0.3366 and 0.3046 %, ff seed 3 0.6805 against 1.0064 %, tt seed 2 1.0813 against 0.9845 % (design failure 39) | 1 % | extracted core, the rest schematic, mismatch; block runs | `.ci/run` of commit 90cd3ee against that of b0624b3 (2 uA steps from -76.5 to -42.5 uA, spec check only) |
| Held value kicked by a 64 uA input step right after the hold edge, a stage into the next | gate -0.113/+0.111 mV and output -0.208/+0.208 uA at tt (-0.528/+0.522 mV and -0.973/+0.979 uA before the redraw); 0 on the schematic |  | extracted core against its schematic | `make hold_kick` at commit 8617fd0 (design failure 28) |
| Comparator decisions with slow latch edges (0.1, 1 and 3 ns) | no decision more than 1 uA from the comparator's own trip is wrong in any of the six runs; the trip of one comparator in four moved by one 0.5 uA step of the ramp; decision delay 0.50 to 0.66 ns (ff 125 C 1.89 V), 1.17 to 1.50 ns (ss -40 C 1.71 V) |  | schematic, nominal devices, comparator on held gates | `make latch_edges` at commit 5a39549 (design failure 34) |
| Supply current by block, total | 4609 uA at tt (4392 ss -40 C 1.71 V, 4999 ff 125 C 1.71 V), before the repairs of design failures 22 and 23 |  | schematic | chain bench, `make chain` |
| Stage-1 trim DAC steps, 20 fixed draws at tt | 0.729 to 1.162 nominal steps, largest standard deviation 0.119 (code 23 to 24); 0.689 to 1.232 at ss, 0.815 to 1.168 at ff | every step within 0.5 of a nominal step at 3 sigma | schematic, block run | `make trim_steps` at commit bdbe07e (trim DAC matching, operating data section 7) |
| Settling after a full-scale step, residue sampled by stage 2 | within 0.03 % of a 200 ns-period run (tt), before the same repairs | 0.1 % | schematic | chain bench, `--at period=200n` |
| Converter speed, converter and logic, one thread | 14.5 s of analysis per 50 ns period in the staircase run at ff 125 C 1.89 V (3544 s for 600 ns and 244 periods) with three other runs on the machine (commit d65c503); 15.6 to 17.0 s in the staircase runs and 25.7 s in the sine run of the clean-clone `.ci/run` of commit 57cf3d5, eight runs sharing the eight cores, as `rusage all` reports it | 4 (target) | extracted core, the rest schematic | staircase bench at commit d65c503; staircase and sine runs of the `.ci/run` of commit 57cf3d5 |
| Integration settings, 16-level staircase at tt | gear at reltol 1e-3 is the cheapest setting that reads every level right (507.8 s); device bypass read the same codes in 0.60 of the time but moved the trim and a code elsewhere, so no sign-off bench uses it |  | schematic with the logic | `make integration`, `make integration_bypass` (integration settings) |

### Where the time goes

Every bench simulates all the runs that its figures read, in its own folder,
one ngspice thread a run, and keeps nothing for another bench. The converter
runs include the drawn core as extracted, without device bypass. The table
gives each bench's runs at a corner, in periods of 50 ns after the 600 ns in
which the bias settles before the clock starts, and the analysis time that
`rusage all` printed for them in the clean-clone `.ci/run` of commit 57cf3d5,
eight runs sharing the eight cores (ngspice counts elapsed time, so a loaded
machine lengthens it).

| Bench | Runs | Analysis time a corner (s), tt, ss, ff |
|---|---|---|
| staircase | converter: start-up calibration, 64 code centres and 72 fine levels near the ends (244 periods); beside it, one after another, the replay's block runs (settled residue table, clocked stage 1 at three trims, 57 periods, three back-end passes, and five search runs of 23 periods) and the model's block runs | converter 3913, 4139, 3813; residue table 114, 110, 123; clocked 711, 738, 682; passes 1171, 1177, 1068; search 2326, 2346, 2243; model blocks 219, 202, 232 |
| sine | converter: start-up calibration and 68 periods of sine (172 periods), tt only | 4417 |
| ripple, ripple_100mv | converter at mid-scale trim: quiet staircase (21 periods), rippled run (82 periods) | ripple 684 + 2200, 700 + 2216, 638 + 2069; ripple_100mv 672 + 2169, 676 + 1474, 655 + 1360 |
| model | the model's block runs, then the model in Icarus | 527, 515, 520 |

signoff starts the runs in the order of the specification's rows, eight at a
time. The three staircase runs start first beside the sine, the ripple runs
and the first ripple_100mv run; their converter runs ask nice for priority -5,
which root gets, so that the longest runs of the check are never the ones
left waiting. The other two ripple_100mv runs and the model and block benches
follow as runs end. The staircase's block runs took about as long as its
converter run. The whole `.ci/run` took 5181 s (86.4 minutes: spec check
4903 s, planted faults 266 s, exit 0), within the 90-minute bound and over
the 60-minute target (`signoff/pending`). Twelve block runs of the corner
crossings (`signoff sim`, three points at a time) shared the machine for
about 2 minutes, 3 minutes before the spec check ended.

The residue_jump rows' nine mismatch runs (residue table, clocked stage 1,
three back-end passes and the search a draw) are not in CI: `make
residue_jump` runs them from `signoff/long/sweeps.toml`. At commit e1f8d38,
before the clocked runs and the search were added, they took 1669 to 2184 s
of analysis each, three at a time beside four other runs.

Corners: tt 27 C 1.80 V; ss -40 C 1.71 V; ff 125 C 1.89 V. Supply current by
block, settling, branch currents, headroom, the step response of the cascoded
diode loops, the comparator's current in reset and evaluation and the trim
DAC's matching are in `doc/operating_point.rst`;
the block benches at the corner crossings in `doc/crossings.rst`; the design
review and what covers each finding in `doc/design_review.rst`; failures met
during design in `doc/design_failures.rst`; the calibration against its replay, with
the input offset runs and the calibration currents, in `doc/calibration.rst`;
each mismatch term over 20 fixed draws against its budget, what sets the
residue-jump error and the comparator's redesign in `doc/mismatch.rst`
(`make decomposition` runs the draws, about 90 CPU minutes).

## 3. Getting started

The project needs ngspice 45 with XSPICE and Icarus co-simulation, Icarus
Verilog, Magic, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for the plots), the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command, which judges every row. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off.

Run the converter on a sine at the typical corner (one run with the logic in
the loop from the supply ramp through the start-up calibration into 64
conversions of the sine; one thread, 2650 s of analysis at commit 7146333
with six other runs beside it):

    make sine

Run the tests (logic self-checks around a stand-in converter and around the model, reset test, measurement scripts):

    make test

The stage-1 S/H core is drawn by `layout/sh_core.tcl` from the kit's device
generators; `make layout` writes it to `build/layout/`, and `make extraction`
writes `build/layout/sh_core_merged.spice` beside it, signoff's extraction of
the core with its parallel fingers merged into multiplied devices and its
shorted dummies dropped (`layout/merge_fingers.py`), which the converter
benches simulate. `make layout-plot` renders `doc/sh_core_layout.png` with the KLayout Python module. `make
hold_kick` steps a stage's input by 64 uA right after its hold edge and prints
the kick on the held value for the extracted core and the schematic side by
side (design failure 28).

The real-number model `model/adc_model.sv` takes the input current, the
clock and the supply and gives the eleven comparator bits that the logic
takes. Its parameters at a corner (S/H gain, pedestal, comparator thresholds,
residue gain and jumps, stage-1 gain at trims 0, 16 and 31, flash thresholds,
supply sensitivities and time constant, and noise estimated from `.noise`)
are fitted from block runs by `python/rawcurrent/model_fit.py`. Run the model
bench (block runs, fit, then the model with the logic in Icarus on a ramp and
a sine) at one corner:

    make model CORNER=tt_027C_1v80

`make model-parameters` reruns it at the three corners and copies the fitted
parameters into `tests/cases/model/`, where the logic testbench around the
model reads them. `make flow` takes the logic through the OpenROAD flow on
sky130_fd_sc_hd (`flow/`), at its slow and fast corners, into `build/flow/`.

CI runs `.ci/run`, which installs what it needs, builds the logic for
co-simulation, the layout and its merged extraction, runs `make test` and then `signoff run` on every configuration in
`signoff/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell; `stage1`, `stage`, `flash` and `adc` only instantiate |
| `layout/` | Magic script of the drawn S/H core, the merge of its extracted fingers, and the script of its picture |
| `rtl/` | `adc_digital.sv`: digit alignment, correction and start-up calibration |
| `model/` | real-number model of the converter and its testbench with the logic |
| `flow/` | OpenROAD flow settings and constraints of the logic |
| `benches/` | ngspice decks and their scripts; `blocks/` holds the block decks of the trim prediction and of the model's fit |
| `python/rawcurrent/` | measurement code, converter runs of the command benches, the predicted trim (block runs and a bit-exact replay of the logic), the model's fit and runs, and the flow's reports |
| `tests/` | pytest tests, Icarus benches, cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |
