# rawcurrent-adc

rawcurrent-adc is a 6-bit, 20 MS/s current-input pipelined ADC for SKY130. It
digitizes the differential inductor-current sense signal of a buck controller,
±64 uA full scale (2 uA LSB), for the digital current loop beside the DPWM and
compensator logic. The signal path is current-mode from the pins to the last
comparator: four 1.5-bit switched-current stages and a 2-bit flash. The
sample-and-hold is a differential current memory, so the switch charge lands on
both memory gates alike and cancels in the difference. Stage 1's gain mirror is
trimmed at power-up by a 5-bit current DAC (±4 % in 0.25 % steps), found by an
on-chip binary search over eight calibration currents. Supply is 1.71 to 1.89 V
over -40 to 125 C.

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
reference are up, with the clock running. The bias of the DAC units and the
calibration currents settle in that time; with reset released 210 ns after
the supply, the first forced conversions of the trim search read up to 8
back-end codes off and the search went astray (design failure 27). The search
then takes 97 clock cycles from reset release to `cal_done`.

## 2. Results

Every figure below comes from a run that can be repeated, named beside it.
"Sign-off run" is `signoff run signoff/adc.toml` (or `signoff/sh_core.toml`)
inside the clean-clone `.ci/run` of commit ab38591, with an empty HOME, on an
8-core machine. The converter benches simulate the schematics, with the logic
in Icarus inside ngspice (d_cosim), gear integration at reltol 1e-3 and device
bypass (integration settings, sections 3 and 5). The stage-1 S/H core is drawn
(`make layout`) and judged extracted in `signoff/sh_core.toml`; the converter
benches still simulate its schematic (pending row sh_core-in-converter). Rows
of the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints. `signoff sim signoff/adc.toml BENCH
--corner CORNER` (or `make BENCH CORNER=...`) repeats one bench at one corner.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| SNDR, 0.9375 MHz sine at 20 MS/s, 64 points, calibrated trim | 37.465 dB (tt) | 32 dB | schematic with the logic | sine bench, sign-off run |
| Supply power while converting | 8.21 mW (tt) | 15 mW | schematic | same run |
| Full-scale error, amplitude of a sine fit against 30.00 codes for ±60 uA | 0.67 % (tt; codes 1 to 62, trim 14), over its budget at the trim the search found | 0.3 % budget (design review) | schematic with the logic | same run |
| Full-scale error from the stage-1 DAC jump referred to the input | 0.00, 0.20, 0.17 % (tt, ss, ff); 0.197, 0.259, 0.195, -0.014 % at ss -40 C 1.71 V, ff 125 C 1.71 V, ss 125 C 1.71 V, ff -40 C 1.71 V; 0.247 and -0.243 % with the passives against the transistors | 0.3 % budget (design review) | schematic, stage 1 tracking into stage 2 | `make stage1_gain` at commit 4dc2af7 (corners); `make crossings` at commit 209e26f (the rest, corner crossings, section 2) |
| Residue gain of a stage at trim 16 | 2.016, 1.999, 1.990 (tt, ss, ff); 1.999 to 2.014 at the crossings, 1.9804 at ff 125 C 1.71 V | 2 ± 0.5 % (design target) | schematic | same runs |
| Staircase, worst code error at 64 ideal code centres, calibrated trim | 0, 0, 1 LSB (tt, ss, ff) | 1 LSB | schematic with the logic | staircase bench, sign-off run |
| Staircase, distinct codes returned | 64, 64, 63 (tt, ss, ff); at ff code 1 reads 0 (pending row) | 64 | schematic with the logic | same run |
| Calibrated trim code, staircase | 14, 20, 19 (tt, ss, ff); 21 at ff without device bypass | | schematic with the logic | same run; the ff figure without bypass from `signoff sim` on commit 209e26f (integration settings, section 5) |
| Calibration cycles, reset release to done | 97, 97, 97 (tt, ss, ff) | 100 | schematic with the logic | calibration bench, sign-off run |
| Trim against the trim predicted from block runs at the same corner | converter 15, 21, 19 against predicted 13, 19, 21 (tt, ss, ff): 2, 2, 2 steps | 1 step | schematic; prediction from block runs | same run (pending row calibration_trim; start-up calibration note) |
| Supply ripple 50 mV p-p, 3.7 MHz: worst deviation and standard deviation of 64 codes at the centre of code 32 | tt 0 LSB and 0.0000 LSB (trim 13, centre 1.0000 uA); ss 0 LSB and 0.0000 LSB (trim 19, centre 0.8750 uA); ff 0 LSB and 0.0000 LSB (trim 21, centre 1.0000 uA) | 1 LSB, 0.35 LSB | schematic with the logic, trim from the replay | ripple bench, sign-off run |
| Supply ripple 100 mV p-p (stretch) | tt 0 LSB and 0.0000 LSB (trim 13); ss 0 LSB and 0.0000 LSB (trim 19); ff 0 LSB and 0.0000 LSB (trim 21) | 1 LSB, 0.35 LSB | schematic with the logic, trim from the replay | ripple_100mv bench, sign-off run |
| Stage-1 residue jump against half the back end's span, calibrated trim, 3 mismatch seeds | tt: 0.3730, 1.2919, 2.1750 % (trims 13, 13, 11); ss: 0.3506, 1.0171, 1.8293 % (trims 19, 19, 17); ff: 1.5966 % at seed 1 (trim 26); seeds 2 and 3 gave no figure, the back end's codes not monotonic in a window (seeds 1 to 3; missed, pending) | 1 % | schematic, block runs | residue_jump bench, sign-off run |
| Same, at trim 16 before calibration (stretch, printed only) | tt: 0.9821, 2.0263, 3.4039 %; ss: 0.4953, 0.3403, 1.6293 %; ff: 1.1385 % at seed 1 (seeds 1 to 3) | | schematic, block runs | same run |
| S/H deviation from best-fit line, stage 1, ±64 uA, loaded by sh_out, the residue cell with its trim DAC at code 16 and both comparators | 0.0578, 0.0539, 0.0496 uA (tt, ss, ff) | 0.5 uA | extracted core, the rest schematic | sh_linearity bench in `signoff run signoff/sh_core.toml` on commit ab02cd1 |
| Drawn core: DRC errors (kit KLayout deck, Magic full rules), LVS | 0 and 0, match | 0, match | layout | same run |
| Drawn core: area | 1007.5 um² | | layout | same run |
| Logic bench failures | 0 of 3733; 97 cycles worst of 17 cases | 0 | logic (Icarus) | `make rtl-check` in the same `.ci/run` |
| Supply current by block, total | 4609 uA at tt (4392 ss -40 C 1.71 V, 4999 ff 125 C 1.71 V), before the repairs of design failures 22 and 23 | | schematic | chain bench, `make chain` |
| Stage-1 trim DAC steps, 20 fixed draws at tt | 0.729 to 1.162 nominal steps, largest standard deviation 0.119 (code 23 to 24); 0.689 to 1.232 at ss, 0.815 to 1.168 at ff | every step within 0.5 of a nominal step at 3 sigma | schematic, block run | `make trim_steps` at commit bdbe07e (trim DAC matching, operating data section 7) |
| Settling after a full-scale step, residue sampled by stage 2 | within 0.03 % of a 200 ns-period run (tt), before the same repairs | 0.1 % | schematic | chain bench, `--at period=200n` |
| Converter speed, converter and logic, one thread | 6.2 to 6.3 s of analysis per 50 ns period (staircase, 186 periods, 1169, 1150 and 1173 s at tt, ss and ff) as `rusage all` reports it, with 8 runs sharing the 8 cores | 4 (target) | schematic | staircase bench, sign-off run (`rusage all`) |
| Analysis time of each bench a corner, 8 runs sharing the 8 cores | CPU-minutes of analysis at tt, ss, ff: staircase 19, 19, 20; calibration 21, 21, 21; ripple 20, 22, 21; ripple_100mv 22, 22, 20; residue_jump 13 to 21 a seed; sine 22; sh_linearity 0.6 or less | | schematic | sign-off run; sums of each run's `rusage all` |
| CI wall time, 8 cores | 3574 s (59.6 min) for the whole .ci/run, exit 0: SIGNOFF OPEN on adc with the failures matching signoff/pending, SIGNOFF PASS on sh_core; the adc spec check took 3493 s. Without device bypass the same run was estimated at over 100 min | 60 min (target), 120 min | | `.ci/run` on a clean clone of commit ab38591, empty HOME |
| Integration settings, 16-level staircase at tt | gear at reltol 1e-3 is the cheapest setting that reads every level right (507.8 s); device bypass reads the same codes in 0.60 of the time, and is used in the converter benches only | | schematic with the logic | `make integration`, `make integration_bypass` (integration settings) |

Corners: tt 27 C 1.80 V; ss -40 C 1.71 V; ff 125 C 1.89 V. Supply current by
block, settling, branch currents, headroom, the step response of the cascoded
diode loops, the comparator's current in reset and evaluation and the trim
DAC's matching are in `doc/operating_point.rst`;
the block benches at the corner crossings in `doc/crossings.rst`; the design
review and what covers each finding in `doc/design_review.rst`; failures met
during design in `doc/design_failures.rst`; the calibration against its replay, with
the input offset runs and the calibration currents, in `doc/calibration.rst`.

## 3. Getting started

The project needs ngspice 45 with XSPICE and Icarus co-simulation, Icarus
Verilog, Magic, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command, which judges every row. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off.

Run the converter on a sine at the typical corner (start-up calibration with the
logic in the loop, then 64 conversions; one thread, about 22 minutes of analysis with the machine fully loaded):

    make sine

Run the tests (logic self-check, reset test, measurement scripts):

    make test

The stage-1 S/H core is drawn by `layout/sh_core.tcl` from the kit's device
generators; `make layout` writes it to `build/layout/`, and `make layout-plot`
renders `doc/sh_core_layout.png` with the KLayout Python module. `make
hold_kick` steps a stage's input by 64 uA right after its hold edge and prints
the kick on the held value for the extracted core and the schematic side by
side (design failure 28).

CI runs `.ci/run`, which installs what it needs, builds the logic for
co-simulation and the layout, runs `make test` and then `signoff run` on every configuration in
`signoff/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell; `stage1`, `stage`, `flash` and `adc` only instantiate |
| `layout/` | Magic script of the drawn S/H core and the script of its picture |
| `rtl/` | `adc_digital.sv`: digit alignment, correction and start-up calibration |
| `benches/` | ngspice decks and their scripts; `blocks/` holds the block decks of the trim prediction |
| `python/rawcurrent/` | measurement code, converter runs of the command benches, and the predicted trim (block runs and a bit-exact replay of the logic) |
| `tests/` | pytest tests, Icarus benches, cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |
