.. ============================================================================
.. crossings.rst: block benches at the corner crossings
.. ============================================================================

===============================
rawcurrent-adc corner crossings
===============================

1. Runs
=======

``make crossings`` runs the shortest bench of each block once at each point
below, through ``signoff sim signoff/long/sweeps.toml`` with ``--corner`` and
``--at``, on the drawn stage-1 S/H core as extracted (its parallel fingers
merged, design failure 32) and the other cells as schematics. The figures
here come from that target at commit 0bf613e, with the segmented trim DAC,
the calibration steps of design failure 29 and the redrawn core of design
failure 28. After the upper copy cascodes were added to the S/H output cell
(design failure 40), sh_linearity and stage1_gain were run again at every
point at commit 57cf3d5 (``signoff sim`` with the target's arguments), and
their columns come from that run. The comparator and clock columns are those
of commit 0bf613e. The earlier tables are kept in section 5 for comparison.

- sh_linearity: stage-1 S/H with its bias, loaded by sh_out, the residue cell
  with its trim DAC at code 16 and both comparators;
- stage1_gain: stage 1 tracking into stage 2, trim 16 (full-scale error from
  the DAC jump referred to the input, residue gain, S/H copy gain);
- comparator: four comparators on held gates with the bench's own bias
  (offset, decision delay, supply current, and whether q follows +/-1 uA
  steps about each threshold);
- clkgen: the clock generator loaded as in the converter (smallest
  non-overlap of ph1 and ph2, skew).

The points are the four crossings of the specification's process, supply and
temperature ranges, and the two corners with the passives against the
transistors, which signoff/long/sweeps.toml adds as corners of its own
(ss -40 C 1.71 V with resistors and capacitors low, ff 125 C 1.89 V with them
high). The sign-off corners themselves move the passives with the
transistors.

2. Results
==========

=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====
Point                  S/H dev   S/H      Residue  Full    Comp.    Comp.  Comp.   Comp.  Clock
                       (uA)      gain     gain     scale   offset   delay  misses  (uA)   gap
                                                   (%)     (uA)     (ns)                  (ns)
=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====
ss -40 C 1.71 V        0.0463    0.99868  1.9901   0.159   1.945    1.049  3       45.3   1.551
ff 125 C 1.71 V        0.0595    0.99659  1.9837   -0.485  0.555    0.489  0       48.3   1.113
ss 125 C 1.71 V        0.0861    0.99831  1.9968   0.008   0.445    0.684  0       46.3   1.530
ff -40 C 1.71 V        0.0392    0.99786  2.0075   -0.280  0.945    0.518  0       46.4   1.113
ss -40 C, RC low       0.0471    0.99890  1.9899   0.182   1.945    1.049  3       45.3   1.551
ff 125 C 1.89 V,       0.1149    0.99737  1.9936   -0.591  0.555    0.403  0       49.7   1.001
RC high
=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====

Limits and targets: S/H deviation 0.5 uA (sh_linearity row); full scale
within 0.3 % (design review budget); residue gain 2 within 0.5 % (design
target); flash comparator offset 2 uA (design target).

3. What the table shows
=======================

- The S/H row holds everywhere with a margin of four or more.
- Full scale misses its 0.3 % budget at ff 125 C 1.71 V (-0.485 %) and at
  ff 125 C 1.89 V with the passives high (-0.591 %), and holds at the other
  four points (0.182 % at ss -40 C with the passives low, 0.318 % before the
  upper copy cascodes). The upper cascodes take the S/H gain at ff 125 C
  1.71 V from 1.0035 to 0.99659, and the jump referred to the input grows
  with it. Full scale is what the stage-1 DAC jump and S/H gain give at trim
  16; the start-up calibration trims stage 1's gain against the back end, not
  the jump referred to the input, so this is a budget miss, not a row of the
  specification. Not mended.
- The residue gain of stages 2 to 4 misses its 0.5 % target at ff 125 C
  1.71 V (-0.82 %), and ss -40 C 1.71 V reads -0.50 % (-0.51 % with the
  passives low), at the edge of it; ff -40 C 1.71 V reads +0.38 %, inside it.
  This is review item R8 and is open; stage 1 is trimmed and does not carry
  it.
- The comparator at ss -40 C 1.71 V has an offset of 1.945 uA at its +32 uA
  threshold, under the flash's 2 uA target by 0.055 uA, and so does not
  follow the bench's +/-1 uA steps about that threshold (the three misses).
  The comparator holds no resistor or capacitor, so the RC-low point repeats
  the figures. The stages' comparators at +/-16 uA have +/-16 uA of
  redundancy behind them.
- The clock generator keeps at least 1.0 ns between ph1 and ph2 everywhere.

4. Not run
==========

The diode step and comparator supply benches were run at their own points
(pipeline operating data, sections 5 and 6), not at the RC points. The
comparator and clock generator benches were not run again with the kit's
standard cells extracted. Of the converter benches only the staircase bench
was run at a crossing, ff 125 C 1.71 V (rawcurrent-adc datasheet, section 6);
the others were not.

5. Earlier tables
=================

The S/H, residue and full-scale columns from ``make crossings`` at commit
0bf613e, before the upper copy cascodes:

=====================  ========  =======  =======  ======
Point                  S/H dev   S/H      Residue  Full
                       (uA)      gain     gain     scale
                                                   (%)
=====================  ========  =======  =======  ======
ss -40 C 1.71 V        0.0599    0.99874  1.9901   0.233
ff 125 C 1.71 V        0.0602    1.0035   1.9835   0.172
ss 125 C 1.71 V        0.0674    1.0003   1.9968   0.241
ff -40 C 1.71 V        0.0597    1.0004   2.0076   -0.064
ss -40 C, RC low       0.0606    0.99981  1.9899   0.318
ff 125 C 1.89 V,       0.0975    1.0024   1.9934   -0.267
RC high
=====================  ========  =======  =======  ======

From ``make crossings`` at commit 209e26f, on the schematic core, after the
DAC and mirror repairs of design failures 22 and 23 and before the segmented
trim DAC:

=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====
Point                  S/H dev   S/H      Residue  Full    Comp.    Comp.  Comp.   Comp.  Clock
                       (uA)      gain     gain     scale   offset   delay  misses  (uA)   gap
                                                   (%)     (uA)     (ns)                  (ns)
=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====
ss -40 C 1.71 V        0.0475    0.99844  1.9992   0.197   1.945    1.049  3       45.3   1.551
ff 125 C 1.71 V        0.0536    1.0046   1.9804   0.259   0.555    0.489  0       48.3   1.113
ss 125 C 1.71 V        0.0628    0.99983  1.9985   0.195   0.445    0.684  0       46.3   1.530
ff -40 C 1.71 V        0.0431    1.0012   2.0138   -0.014  0.945    0.518  0       46.4   1.113
ss -40 C, RC low       0.0490    0.99918  1.9990   0.247   1.945    1.049  3       45.3   1.551
ff 125 C 1.89 V,       0.0885    1.0028   1.9906   -0.243  0.555    0.403  0       49.7   1.001
RC high
=====================  ========  =======  =======  ======  =======  =====  ======  =====  =====
