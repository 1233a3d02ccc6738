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

The table gives every figure measured so far, with the run that made it and its
source. Rows of the specification that are not met or not built yet are listed
in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| S/H deviation from best-fit line, stage 1, ±64 uA | 0.0018 uA tt, 0.0021 uA ss -40 C 1.71 V, 0.0221 uA ff 125 C 1.89 V | 0.5 uA | schematic (core not drawn yet) | `signoff sim signoff/adc.toml sh_linearity` at each corner; also in CI |
| SNDR, 0.9375 MHz sine at 20 MS/s, 64 points, trim held at 16 (not calibrated) | 38.2 dB | 32 dB (conversion_tt, with the calibrated trim: not yet run) | schematic with the logic | `benches/sine.sp` by hand at tt with `skip=1`, `tsine` 8 periods after the clock starts; codes 1 to 62 |
| Supply power while converting, same run | 8.34 mW | 15 mW | schematic | same run |
| Calibration cycles, reset release to done | 97 | 100 | logic (Icarus) | `make rtl-check` |
| Logic bench failures | 0 of 3733 | 0 | logic (Icarus) | `make rtl-check` |
| Converter speed, converter and logic alone | about 15 CPU-s per 50 ns period | 4 (target) | schematic | 600 ns run of the whole converter with the logic, tt, one thread |
| Converter speed, sine bench | 18 to 36 CPU-s per 50 ns period | 4 (target) | schematic | sine bench runs at tt over 40 and 80 periods, with other runs on the machine |
| Calibration codes, forced d1 = 0 and +1, first bits | 37 or 38 and 21 or 22 (ideal 38 and 22 for the 12.9 uA then built) | within 1 code | schematic with the logic | first 2.2 us of the sine bench, tt, before the calibration DAC was resized to 16.1 uA |
| Stage residue gain error at trim 16 (small signal) | -0.8 % tt, -1.1 % ss -40 C, +0.8 % ff 125 C | 0.5 % (stages 2 to 4, target) | schematic | DC sweep of residue and trim DAC with bias, three corners |
| Calibration current | 16.03 + 0.23/0.47/0.95 uA per bit | 16.125 + 0.25 k | schematic | DC operating point of cal_dac with bias, tt |

## 3. Getting started

The project needs ngspice 45 with XSPICE and Icarus co-simulation, Icarus
Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run of `signoff run` whose last
line reads `SIGNOFF PASS` is signed off.

Run the converter on a sine at the typical corner (start-up calibration with the
logic in the loop, then 64 conversions; about 100 CPU-minutes, so it is kept out
of CI):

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
| `benches/` | ngspice decks and their post scripts |
| `python/rawcurrent/` | measurement code and the predicted-trim replay |
| `tests/` | pytest tests, Icarus benches, cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |
