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

## 2. Results

Every figure below comes from a run that can be repeated, named beside it. All
transistor figures are from the schematics (no block is drawn yet); the logic
runs in Icarus, inside ngspice through d_cosim in the converter benches. Rows of
the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints. `signoff sim signoff/adc.toml BENCH --corner
CORNER` (or `make BENCH CORNER=...`) repeats one bench at one corner; the
figures at all three corners come from one `signoff run signoff/adc.toml`.

@@TABLE@@

Corners: tt 27 C 1.80 V; ss -40 C 1.71 V; ff 125 C 1.89 V. Supply current by
block, settling, branch currents and headroom are in `doc/operating_point.rst`;
the block benches at the corner crossings in `doc/crossings.rst`; the design
review and what covers each finding in `doc/design_review.rst`; failures met
during design in `doc/design_failures.rst`.

## 3. Getting started

The project needs ngspice 45 with XSPICE and Icarus co-simulation, Icarus
Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command, which judges every row. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off.

Run the converter on a sine at the typical corner (start-up calibration with the
logic in the loop, then 64 conversions; @@SINECPU@@ CPU-minutes on one thread):

    make sine

Run the tests (logic self-check, reset test, measurement scripts):

    make test

CI runs `.ci/run`, which installs what it needs, builds the logic for
co-simulation, runs `make test` and then `signoff run` on every configuration in
`signoff/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell; `stage1`, `stage`, `flash` and `adc` only instantiate |
| `rtl/` | `adc_digital.sv`: digit alignment, correction and start-up calibration |
| `benches/` | ngspice decks and their scripts; `blocks/` holds the block decks of the trim prediction |
| `python/rawcurrent/` | measurement code, converter runs of the command benches, and the predicted trim (block runs and a bit-exact replay of the logic) |
| `tests/` | pytest tests, Icarus benches, cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |
