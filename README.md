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

Every figure below comes from a run that can be repeated, named beside it. The
converter benches simulate the schematics. The stage-1 S/H core is drawn
(`make layout`) and judged in `signoff/sh_core.toml`, and the S/H and layout
rows are from that layout. The residue DAC units and the residue mirror were
remade at commit 4dc2af7 (design failures 22 and 23); rows marked "before the
repairs" come from runs of the earlier circuit and are kept until they are run
again. The logic
runs in Icarus, inside ngspice through d_cosim in the converter benches. Rows of
the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints. `signoff sim signoff/adc.toml BENCH --corner
CORNER` (or `make BENCH CORNER=...`) repeats one bench at one corner; the
figures at three corners come from `signoff sim signoff/adc.toml BENCH` over
the bench's corners, and CI runs every bench again in `signoff run
signoff/adc.toml`.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| SNDR, 0.9375 MHz sine at 20 MS/s, 64 points, calibrated trim | 40.57 dB (tt), before the repairs | 32 dB | schematic with the logic | `make sine` (sine bench at tt) in the clean-clone `.ci/run` of commit 941b361 |
| Supply power while converting | 8.33 mW (tt), before the repairs | 15 mW | schematic | same run |
| Full-scale error, amplitude of a sine fit against 30.00 codes for ±60 uA | +1.94 % (tt; fitted amplitude 30.58 codes, codes 1 to 62, trim 21), before the repairs | 0.3 % budget (design review) | schematic with the logic | same run |
| Full-scale error from the stage-1 DAC jump referred to the input | 0.00, 0.20, 0.17 % (tt, ss, ff); 0.19, 0.26, -0.01 % at ss 125 C 1.71 V, ff 125 C 1.71 V, ff -40 C 1.71 V | 0.3 % budget (design review) | schematic, stage 1 tracking into stage 2 | `make stage1_gain` (with `--at` for the crossings) |
| Residue gain of a stage at trim 16 | 2.016, 1.999, 1.990 (tt, ss, ff); 1.999, 1.980, 2.014 at the same crossings | 2 ± 0.5 % (design target) | schematic | same runs |
| Staircase, worst code error at 64 ideal code centres | 0, 0, 0 LSB (tt, ss, ff) | 1 LSB | schematic with the logic | staircase bench, `signoff sim signoff/adc.toml staircase` at commit 4dc2af7 |
| Staircase, distinct codes returned | 64, 64, 64 (tt, ss, ff) | 64 | schematic with the logic | same run |
| Calibrated trim code | 16, 19, 21 (tt, ss, ff) | | schematic with the logic | same run |
| Calibration cycles, reset release to done | 97, 97, 97 (tt, ss, ff) | 100 | schematic with the logic | calibration bench in the clean-clone `.ci/run` of commit 941b361 |
| Trim against the trim predicted from block runs at the same corner | converter 21, 20, 10 against predicted 22, 19, 11 (tt, ss, ff): 1 step at each corner | 1 step | schematic; prediction from block runs | calibration bench in the clean-clone `.ci/run` of commit 941b361 (the same trims came from the staircase and ripple runs and from the predictions run on their own) |
| Supply ripple 50 mV p-p, 3.7 MHz: worst deviation and standard deviation of 64 codes at +0.875 uA (code 32) | 0 LSB and 0 LSB at tt, ss and ff | 1 LSB, 0.35 LSB | schematic with the logic | ripple bench |
| Supply ripple 100 mV p-p (stretch) | 0 LSB and 0 LSB at tt, ss and ff (64 codes of 32 at each; trim 10 at ff) | 1 LSB, 0.35 LSB | schematic with the logic | ripple_100mv bench (tt and ss from `signoff sim`; all three again in the clean-clone `.ci/run` of commit 941b361) |
| Stage-1 residue jump against half the back end's span, calibrated trim, 3 mismatch seeds | tt: 0.75, 0.85 and 3.73 %; ss: 0.26, 0.79 and 1.12 % (seeds 1 to 3; missed, pending); ff: no figure at seeds 1 to 3, the back end's transitions 31, 2 and 25 blurred over 0.11, 0.22 and 0.44 uA | 1 % | schematic, block runs | residue_jump bench in the clean-clone `.ci/run` of commit 941b361 |
| Same, at trim 16 before calibration (stretch, printed only) | tt: 2.41, 1.56 and 0.06 %; ss: 1.45, 0.77 and 0.57 % | | schematic, block runs | residue_jump bench |
| S/H deviation from best-fit line, stage 1, ±64 uA, loaded by sh_out, the residue cell with its trim DAC at code 16 and both comparators | 0.0767 uA tt, 0.0745 uA ss, 0.0696 uA ff (0.040 uA tt on the schematic, before the repairs) | 0.5 uA | extracted core, the rest schematic | sh_linearity bench in `signoff run signoff/sh_core.toml` at commit 766a890 with the converter benches on the schematic (SIGNOFF PASS: DRC, LVS, the row and the layout fault) |
| Drawn core: DRC errors (kit KLayout deck, Magic full rules), LVS | 0 and 0, match (10 devices, 10 ports) | 0, match | layout | `signoff run signoff/sh_core.toml` |
| Drawn core: area, wiring capacitance | 1007.5 um², 134.5 fF | | layout | same run |
| Logic bench failures | 0 of 3733; 97 cycles worst of 17 cases | 0 | logic (Icarus) | `make rtl-check` |
| Supply current by block, total | 4609 uA at tt (4392 ss -40 C 1.71 V, 4999 ff 125 C 1.71 V) | | schematic | chain bench, `make chain` |
| Settling after a full-scale step, residue sampled by stage 2 | within 0.03 % of a 200 ns-period run (tt) | 0.1 % | schematic | chain bench, `--at period=200n` |
| Converter speed, converter and logic, one thread, gear | 10 to 18 s of analysis per 50 ns period at tt (staircase 2087 s for 178 periods, ripple quiet run 1477 s for 147, sine 3227 s for 182), as ngspice's `rusage all` reports it; it follows elapsed time, and 8 to 12 runs shared the 8 cores | 4 (target) | schematic | the staircase, ripple and sine runs |
| Analysis time of each bench a corner (rusage, other runs sharing the 8 cores) | staircase 33 to 38 min; ripple 42 to 46 min (quiet run 24 to 27, rippled run 18 to 19); residue_jump 16 to 22 min of block runs a seed (9 runs at tt, ss and ff in the clean-clone `.ci/run` of commit dbdadf1); trim prediction 32 to 34 min of block runs (the predictions run on their own at tt, ss and ff), which the calibration bench runs after a 105-period converter run; sine 54 min (tt) | | schematic | the runs named here and above; block-run times are sums of each run's `rusage all` |
| CI wall time, 8 cores | 5301 s (88 min), exit 0, SIGNOFF OPEN with the failures matching `signoff/pending` | 120 min | | `.ci/run` on a clean clone of commit 941b361, empty HOME; an earlier run of commit 7ee1af6 passed in 6554 s. A run of commit 840c1be, with the extracted core in every converter bench, was stopped after 38 min with the first eight converter runs about half done, and the converter benches were returned to the schematic core |
| Integration setting, 16-level staircase at tt | gear at reltol 1e-3 is the cheapest setting that reads every level right (507.8 s); trapezoidal at 1e-3 misread one level (235.6 s) | | schematic with the logic | `make integration` (`doc/integration.rst`) |

Corners: tt 27 C 1.80 V; ss -40 C 1.71 V; ff 125 C 1.89 V. Supply current by
block, settling, branch currents, headroom, the step response of the cascoded
diode loops and the comparator's current in reset and evaluation are in
`doc/operating_point.rst`;
the block benches at the corner crossings in `doc/crossings.rst`; the design
review and what covers each finding in `doc/design_review.rst`; failures met
during design in `doc/design_failures.rst`.

## 3. Getting started

The project needs ngspice 45 with XSPICE and Icarus co-simulation, Icarus
Verilog, Magic, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command, which judges every row. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off.

Run the converter on a sine at the typical corner (start-up calibration with the
logic in the loop, then 64 conversions; one thread, about 35 to 55 minutes of analysis depending on the load):

    make sine

Run the tests (logic self-check, reset test, measurement scripts):

    make test

The stage-1 S/H core is drawn by `layout/sh_core.tcl` from the kit's device
generators; `make layout` writes it to `build/layout/`, and `make layout-plot`
renders `doc/sh_core_layout.png` with the KLayout Python module.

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
