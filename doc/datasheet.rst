.. ============================================================================
.. datasheet.rst: product datasheet of the converter
.. ============================================================================

========================
rawcurrent-adc datasheet
========================

1. Function
===========

rawcurrent-adc is a 6-bit pipelined ADC for SKY130 that converts a
differential current at 20 MS/s. It digitizes the inductor-current sense
signal of a buck controller for the digital current loop that runs beside the
DPWM and compensator logic. The input is i = i(inp) - i(inn), applied as +i/2
into inp and -i/2 into inn with no common-mode current, through 1 Mohm ||
0.5 pF on each pin, as in every bench. With both currents flowing into the
pins, the common-mode current moves the top codes and the staircase row fails.
Full scale is ±64 uA, so one LSB is 2 uA. Every device is a 1.8 V device.

The signal stays a pair of currents from the pins to the last comparator.
Four 1.5-bit switched-current stages each sample their input on a
differential current memory, decide with two latched current comparators at
+16 and -16 uA (a quarter of full scale), and pass twice their input less the
DAC current to the next stage. A 2-bit flash with thresholds at -32, 0 and
+32 uA quantizes the residue of stage 4. With d1 to d4 the stage digits (-1,
0 or +1) and f the number of flash comparators that are high (0 to 3), the
logic forms

::

    code = 16 d1 + 8 d2 + 4 d3 + 2 d4 + f + 30

which spans exactly 0 to 63 for every comparator pattern. An ideal converter
returns floor((i + 64 uA) / 2 uA), so code 32 spans 0 to 2 uA and its centre
lies at +1 uA. A code reaches ``code[5:0]`` on the third rising edge of the
logic clock after the stage-1 hold instant, with ``code_valid`` asserted.
Comparator offsets up to ±16 uA at a stage input are absorbed by the
redundancy of the 1.5-bit stages. The flash has no redundancy, so its offsets
go straight into DNL.

Only the gain of stage 1 is trimmed, by a 5-bit current DAC in 31 equal steps,
which spans -3.8 to +3.6 % of the code-16 gain at tt, -3.5 to +3.2 % at ss and
-4.2 to +3.9 % at ff (rawcurrent-adc pipeline operating data, section 7.3).
Code 16 is the nominal gain of 2. The trim is found at power-up
by the logic. With the input at rest it binary-searches the trim code, most
significant bit first. For each bit it runs 16 conversions, in which the
calibration DAC steers eight currents (15.15 + 0.32 k uA at tt, k = 0 to 7)
into the stage-1 p input and the stage-1 digit is forced to 0 and to +1 at
each current. The eight differences of the 5-bit back-end code are summed and
compared with 128, the sum of an ideal stage-1 gain, and a larger sum clears
the bit. The search ends 97 clock cycles after reset release, when
``cal_done`` rises and normal conversions start. With ``cal_skip`` high at
reset release the search is skipped and the trim follows ``trim_in``, which
the benches use to load a predicted trim.

Every signal between blocks is a pair of currents that each carry a bias plus
or minus half the signal, so a supply disturbance lands as common mode and
cancels in every consumer that takes the difference. The sample-and-hold is a
differential current memory, so the charge of its switches lands on both
memory gates alike and cancels in the difference too. The converter must hold
its codes within ±1 LSB of the quiet code, with a standard deviation of at
most 0.35 LSB over 64 conversions, while a 50 mV peak-to-peak square at
3.7 MHz with 1 ns edges rides on the supply.

2. Block diagram
================

The drawing shows the pipeline with its pins, the shared bias and clocks, and
the loop that the logic closes through the trim and calibration DACs.

::

      iref ──► bias ────► vbn vbp vcp vcn vcpl vcnw vbd            (to every block)
      clk  ──► clkgen ──► ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2    (to the stages and the flash)
                  └─────► clkl ──────────────────────────────────────────────────┐
                                                                                 │
               cal_dac ◄── cal_en k0 k1 k2                                       │
                  │                                                              │
      inp ──┬─────┴──► stage 1 ──► stage 2 ──► stage 3 ──► stage 4 ──► flash     │
      inn ──┘          S/H         S/H         S/H         S/H         S/H       │
                       trim_dac     │           │           │           │        │
                          │         │           │           │           │        ▼
                       s1a s1b   s2a s2b     s3a s3b     s4a s4b     f1 f2 f3  ┌───────────────┐
                          └─────────┴───────────┴───────────┴───────────┴────► │ adc_digital   │ ──► code[5:0]
                                                                               │ align,        │ ──► code_valid
      t0..t4, cal_en, k0 k1 k2, force_en, force_hi ◄────────────────────────── │ correct,      │ ──► cal_done
                                                                               │ calibrate     │
                                                                               └───────────────┘

Each stage holds a sample-and-hold (the drawn ``sh_core`` and its output
copies ``sh_out``), two comparators and a residue cell with two 16 uA DAC
units and a gain-2 wide-swing mirror whose common mode is returned through a
replica. Stage 1 adds the trim DAC and the inputs that force its digit during
calibration. Stages 2 to 4 complete their gain of 2 with the same legs held at
code 16. The table lists every block with its source.

===================  ============  ========================  ===================================================
Block                Cell          File                      Function
===================  ============  ========================  ===================================================
Top level            adc           spice/adc.spice           bias, clocks, four stages, flash, DACs
Bias                 bias          spice/bias.spice          reference mirrors and cascode gate lines
Clock generator      clkgen        spice/clkgen.spice        non-overlapping phases and the logic clock
Calibration DAC      cal_dac       spice/cal_dac.spice       eight calibration currents into stage 1
Stage 1              stage1        spice/stage1.spice        1.5-bit stage with gain trim and forcing
Stages 2 to 4        stage         spice/stage.spice         untrimmed 1.5-bit stage
S/H core             sh_core       spice/sh_core.spice       differential current memory, drawn in layout
S/H output           sh_out        spice/sh_out.spice        cascoded copies of the held currents
Comparator           comparator    spice/comparator.spice    latched current comparator
Residue              residue       spice/residue.spice       DAC, subtraction and gain-2 mirror
Trim DAC             trim_dac      spice/trim_dac.spice      5-bit stage-1 gain trim, about 0.24 % a step at tt
Fixed gain legs      trim_fixed    spice/trim_fixed.spice    gain-2 completion for stages 2 to 4
Flash                flash         spice/flash.spice         2-bit flash after stage 4
Gates                gate_inv,     spice/gate_inv.spice,     minimum-size CMOS gates of the DAC selects
                     gate_nand2,   spice/gate_nand2.spice,
                     gate_nand3    spice/gate_nand3.spice
Logic                adc_digital   rtl/adc_digital.sv        digit alignment, correction, calibration
===================  ============  ========================  ===================================================

3. Pins
=======

The top cell ``adc`` has the ports below. Digital levels swing between vss
and vdd.

===========================  =========  ======================================================  ===============================================
Pin                          Direction  Description                                             Level
===========================  =========  ======================================================  ===============================================
vdd                          supply     supply of every block                                   1.71 to 1.89 V
vss                          ground     ground and substrate                                    0 V
inp, inn                     input      differential current input, i = i(inp) - i(inn)         ±64 uA full scale, ±i/2 a pin, zero common mode
iref                         input      reference current, sets full scale                      20 uA into the pin
clk                          input      conversion clock                                        20 MHz, CMOS
t0 to t4                     input      stage-1 trim code (t4 most significant)                 CMOS
cal_en                       input      calibration current on                                  CMOS
k0 to k2                     input      calibration current select, k = 0 to 7                  CMOS
force_en                     input      stage-1 digit forced                                    CMOS
force_hi                     input      forced digit, high for +1 and low for 0                 CMOS
s1a to s4a                   output     stage comparator, high above +16 uA                     CMOS
s1b to s4b                   output     stage comparator, high above -16 uA                     CMOS
f1, f2, f3                   output     flash comparators, their count is the flash code        CMOS
clkl                         output     buffered clock for the logic                            CMOS
===========================  =========  ======================================================  ===============================================

The logic ``adc_digital`` has the ports below. Its comparator inputs connect
to the pins of the same name, and its clock to ``clkl``.

===========================  =========  ======================================================  ====================
Port                         Direction  Description                                             Level
===========================  =========  ======================================================  ====================
clk                          input      logic clock, from clkl                                  CMOS
rst_n                        input      reset, active low, synchronised inside                  CMOS
cal_skip                     input      skip the search and follow trim_in                      CMOS
trim_in[4:0]                 input      trim code loaded when cal_skip is high                  CMOS
s1a, s1b to s4a, s4b         input      stage comparator outputs                                CMOS
f1, f2, f3                   input      flash comparator outputs                                CMOS
code[5:0]                    output     output code                                             CMOS
code_valid                   output     code holds a normal conversion                          CMOS
trim[4:0]                    output     stage-1 trim code, to t4 to t0                          CMOS
cal_en                       output     calibration current on, during the search               CMOS
cal_k[2:0]                   output     calibration current select, to k2 to k0                 CMOS
force_en                     output     stage-1 digit forced, during the search                 CMOS
force_hi                     output     forced digit                                            CMOS
cal_done                     output     search finished                                         CMOS
===========================  =========  ======================================================  ====================

4. Operating conditions
=======================

The converter is specified over the conditions below.

====================================  ==========  ==========  ==========  ======
Condition                             Min         Typical     Max         Unit
====================================  ==========  ==========  ==========  ======
Supply vdd                            1.71        1.80        1.89        V
Temperature                           -40         27          125         C
Clock and sample rate                             20                      MHz
Reference current into iref                       20                      uA
Differential input current            -64                     +64         uA
====================================  ==========  ==========  ==========  ======

``rst_n`` must be held low until 700 ns after the supply and the reference
current are up, with the clock running for at least the last four periods of
that time. The bias of the DAC units and the calibration currents settle in
that time. Released 210 ns after the supply, the first forced conversions of
the search read up to 8 back-end codes off and the search went astray
(rawcurrent-adc design failures, section 27).

Every row of the specification is judged at the three sign-off corners below.
The passives move with the transistors at these corners. Section 6 covers the
crossings of the ranges.

==================  =======  ======  ===========  ===========================
Corner              Process  Supply  Temperature  Resistors and capacitors
==================  =======  ======  ===========  ===========================
tt_027C_1v80        tt       1.80 V  27 C         typical
ss_n40C_1v71        ss       1.71 V  -40 C        high
ff_125C_1v89        ff       1.89 V  125 C        low
==================  =======  ======  ===========  ===========================

5. Characteristics
==================

Each figure below names its source. Transistor rows come from benches that
simulate signoff's extraction of the drawn sh_core, with its parallel fingers
merged into multiplied devices and its shorted dummies dropped, together with
schematics of the other blocks, which carry junction areas and estimated wire
loads. The logic runs in Icarus inside ngspice (d_cosim) in these benches.
Model rows come from the real-number model of the converter with the logic in
Icarus. Its stage gains, thresholds, supply response and noise are fitted at
each corner from block simulations made in the same run. ngspice devices are
silent in a transient, so the model's noise is an estimate from .noise at each
corner. Logic rows come from the Icarus benches, and flow rows from the
OpenROAD flow of the logic in sky130_fd_sc_hd. Note that signoff labels every
figure of the converter configuration as schematic, because that
configuration judges schematics, although the core inside them is the
extracted one.

.. include:: results_table.rst

6. Corner crossings
===================

The shortest bench of each block was run at the four crossings of the
process, supply and temperature ranges and at two corners with the passives
against the transistors, by ``make crossings`` at commit 0bf613e, on the
extracted core with the other cells as schematics (rawcurrent-adc corner
crossings, sections 1 and 2). After the upper copy cascodes were added to the
S/H output cell, the S/H and stage-1 benches were run again at commit
57cf3d5. The table summarizes both runs.

==========================  ==========  =========  ========  ==========  ======
Point                       S/H dev.    Residue    Full      Comp.       Clock
                            (uA)        gain       scale     offset      gap
                                                   (%)       (uA)        (ns)
==========================  ==========  =========  ========  ==========  ======
ss -40 C 1.71 V             0.0463      1.9901     0.159     1.945       1.551
ff 125 C 1.71 V             0.0595      1.9837     -0.485    0.555       1.113
ss 125 C 1.71 V             0.0861      1.9968     0.008     0.445       1.530
ff -40 C 1.71 V             0.0392      2.0075     -0.280    0.945       1.113
ss -40 C 1.71 V, RC low     0.0471      1.9899     0.182     1.945       1.551
ff 125 C 1.89 V, RC high    0.1149      1.9936     -0.591    0.555       1.001
==========================  ==========  =========  ========  ==========  ======

The S/H row (0.5 uA) holds at every point. Three design targets, which are not
rows of the specification, miss.

- The full-scale error reads -0.485 % at ff 125 C 1.71 V and -0.591 % at
  ff 125 C 1.89 V with the passives high, against the 0.3 % budget of the
  design review.
- The residue gain of stages 2 to 4 reads 1.9837 at ff 125 C 1.71 V, outside
  its target of 2 within 0.5 % (review item R8).
- The comparator at ss -40 C 1.71 V has an offset of 1.945 uA at its +32 uA
  threshold, under the flash's 2 uA target, and does not follow the bench's
  ±1 uA steps about that threshold.

Of the converter benches only the staircase bench was run at a crossing,
ff 125 C 1.71 V (``signoff sim`` at commit f168fee, the present circuit,
kit cells extracted). It returns 64 codes at 0 LSB in 97 cycles,
with every transition more than 48 uA from zero on its place in 0.5 uA
steps. The converter's search ends at trim 24 and the replay's at 26, so
calibration_trim misses there by 2 steps (section 7). The comparator and
clock generator benches of the table were not run again with the kit's
standard cells extracted.

7. Open items
=============

The rows and parts below stand in the pending list of the sign-off
configuration, with the reasons that the list gives, shortened. In the
clean-clone CI run of commit 57cf3d5 two rows of the specification miss.
calibration_trim reads 2 steps at ss -40 C 1.71 V, and residue_jump has no
bench in the sign-off; ``make residue_jump`` runs it outside CI and read
over 1 % in some draws on the circuit before the upper copy cascodes. Every
other row is met in that run. No release can be cut while any row stands
here.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - residue_jump, residue_jump_uncalibrated
     - Missed, and not run in CI for the length of its nine mismatch runs.
       It has not been run on the present circuit and replay. With the upper
       copy cascodes and the earlier replay (commit d6e34ba) it read 0.92,
       0.68 and 0.21 % at tt, 0.21, 1.33 and 0.81 % at ss and 0.09, 0.83 and
       0.85 % at ff. Before the upper copy cascodes,
       ``make residue_jump`` at commit e1f8d38 read, as the sign-off run of
       commit 90cd3ee did, 2.14 and 1.08 % at tt seeds 1 and 2 (trims 9 and
       18), 0.999, 0.60 and 0.65 % at ss seeds 1 to 3 (trims 12, 25 and 26)
       and 2.04, 1.25 and 0.68 % at ff seeds 1 to 3 (trims 12, 20 and 21).
       tt seed 3 gives no figure, its transition 24 reading out of order over
       0.111 uA.
       With the end windows at 2 uA
       steps instead of 4 (the run of commit b0624b3) the trims and jumps
       were the same, and the end transitions lay up to 0.36 uA away, so ss
       seeds 2 and 3 read 0.34 and 0.30 % and ff seed 3 1.01 % (design
       failure 39). The first run with the redesigned comparator (commit
       277cdfc) read 0.98 to 2.12 % where it gave a figure; earlier attempts
       at commits 0227c61, ab38591 and ab405b4 read 0.04 to 3.98 %. The S/H copy
       gains and the flash's outer offsets set the error, about 1.4 % σ, and
       the copy gains cannot be mended by area within the S/H loop's settling
       (rawcurrent-adc mismatch, sections 1 to 3; design review, R12).
   * - calibration_trim
     - Missed at ss -40 C 1.71 V: the converter ends at trim 22 and the
       replay on block runs at 24 (2 steps), as at the crossing ff 125 C
       1.71 V (24 against 26); tt and ff read 0 steps. In each case one
       d1 = 0 point of one bit reads back-end code 24 in the converter and 23
       in the replay, so the sums read 129 and 128 and the searches part.
       The sums stay within 127 to 129 over several trims, so one conversion
       on a back-end transition moves the end of the search by two steps
       (rawcurrent-adc start-up calibration, sections 5 and 8). Not mended.
   * - Staircase with mismatch (long sweeps)
     - ``make staircase_mismatch`` at commit ec95431, with two fixed draws
       and the calibration in the loop, reads 3 and 1 LSB, 61 and 63 codes
       and trims 13 and 21 at tt, and 4 and 2 LSB, 55 and 54 codes and trims
       18 and 31 at ss -40 C 1.71 V. The first-cut comparator read 4 and 2
       LSB and 54 and 50 codes at ss (commit 0bf613e). Stage and comparator
       offsets use the redundancy (rawcurrent-adc mismatch, sections 2 and
       4). It is run outside CI.
   * - Mismatch budget
     - Every term of the budget is over it over 20 fixed draws at tt
       (``make decomposition``). The S/H copy gains read 0.91 to 1.79 % σ
       against 0.15 % and need 64 times the memory pair's area, and the
       comparators read 3.2 to 5.5 uA at a stage and 4.0 to 4.5 uA at the
       flash after their redesign (rawcurrent-adc mismatch, sections 1 to 4).
   * - CI wall time
     - The 60-minute target is missed and the 90-minute bound met. The
       clean-clone run of commit 57cf3d5 took 86.4 min, eight runs sharing
       the eight cores, with each bench simulating its own runs and the
       residue_jump runs outside CI. The staircase runs (244 periods) and the
       sine (172 periods) take 65 to 75 minutes each, and the staircase's
       block runs about as long.
   * - Full-scale budget
     - The 0.3 % budget of the design review is missed. The sine fit at tt
       reads 0.70 % (CI run of commit 57cf3d5, codes 1 to 62; 0.80 % before
       the upper copy cascodes), and the stage-1 jump at trim 16 reads
       -0.485 % at ff 125 C 1.71 V and -0.591 % at ff 125 C 1.89 V with the
       passives high (stage1_gain at the crossings, commit 57cf3d5). Not
       mended.
   * - Residue gain target
     - The target of 2 within 0.5 % for stages 2 to 4 (review item R8) is
       missed at ff 125 C 1.71 V (1.9837) and at ss -40 C 1.71 V with the
       passives low (1.9899), stage1_gain at the crossings at commit
       57cf3d5. Not mended.

8. Plots
========

The plots are made by doc/plot_results.py from the clean-clone CI run of
commit 57cf3d5, whose name each carries above its axes.

.. figure:: staircase.png

   Returned minus ideal code at each step of the 64-step staircase with the
   calibrated trim, transistors with the extracted core and the model fitted
   at the same corner.

.. figure:: model_linearity.png

   DNL and best-fit INL of the model by code density on a 4096-level ramp
   from -66 to +66 uA after calibration, at each corner.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt for a 62 uA sine of 197 cycles in 4096
   conversions (0.962 MHz at 20 MS/s), with its SNDR in the legend.

.. figure:: ripple_codes.png

   The 64 codes of the ripple bench under a 50 mV peak-to-peak 3.7 MHz square
   on the supply at each corner, transistors with the extracted core.

9. Layout
=========

Only the stage-1 sample-and-hold core is drawn, by a Magic script from the
kit's device generators. The two I-V diodes and the two memory devices are
split into units on two rows of fingers with dummies at the ends and in the
middle. The diode units fill one half of each row and the memory units the
other, with the halves swapped between the rows, so every device's centroid
is the centre of the array and no memory finger sits next to a diode finger.
The memory gates run on metal3 between vss shields over a vss plane and are
kept away from the diode gates, because an input step right after the hold
edge would otherwise kick the held value through that coupling
(rawcurrent-adc design failures, section 28). The sampling switches and their
half-size dummies sit beside the array, mirrored about its centre. The DRC,
LVS and extraction of the core are in section 5, from the run of its own
sign-off configuration.

.. figure:: sh_core_layout.png
   :width: 60 %

   The drawn stage-1 S/H core, rendered from its GDS.
