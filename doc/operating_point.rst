.. ============================================================================
.. operating_point.rst: supply, settling, branch currents and headroom
.. ============================================================================

=====================================
rawcurrent-adc pipeline operating data
=====================================

Every figure below comes from the chain bench (``benches/chain.sp``), a
transient of the bias cell, the clock generator, the calibration DAC (off),
stage 1, stages 2 to 4 and the flash, each block on its own supply source, with
the trim held by bench sources through kit buffers. The input is a square of
+60 and -60 uA differential through the 1 Mohm || 0.5 pF Norton sources,
changing at every rising clock edge, so every conversion sees a full-scale
step. All figures are schematic, from runs with the trapezoidal rule: the
chain bench was not moved to gear with the converter benches (design
failure 19), and its figures have not been repeated with gear. The runs are ``make chain`` and
``signoff sim signoff/long/sweeps.toml chain --corner CORNER`` with the
``--at`` settings named in each table.

1. Supply current by block
==========================

The table gives the average supply current of each block over ten periods at
tt, 27 C, 1.8 V with trim 16 (``make chain``).

=====================  ============
Block                  Current (uA)
=====================  ============
Bias                   116
Clock generator        34
Calibration DAC (off)  18
Stage 1                991
Stage 2                1000
Stage 3                1001
Stage 4                1002
Flash                  447
Total                  4609
=====================  ============

The total, 8.3 mW at 1.8 V, agrees with the 8.30 mW of the sine bench at tt
(8.33 mW with gear).
At ss -40 C 1.71 V the total is 4392 uA, and at ff 125 C 1.71 V it is 4999 uA.

2. Settling
===========

The stage-1 residue is read at the instant stage 2 samples it (ph2 falling),
two conversions of each sign, at the normal 50 ns period and at a 200 ns
period, which leaves about 100 ns for settling (tt, ``--at period=200n``).

========  ============  ============
Period    +60 uA (uA)   -60 uA (uA)
========  ============  ============
50 ns     56.555        -56.540
200 ns    56.556        -56.555
========  ============  ============

The residue at 50 ns lies within 0.015 uA (0.03 %) of the long-period value,
inside the 0.1 % settling target. The step responses of the two cascoded
diode loops at 48 and 112 uA, and the same comparison at ss and ff, have not
been run yet.

3. Branch currents
==================

The table gives the lowest diode current of stage 2 and of the flash at their
own sampling instants, which is where a cut-off branch would corrupt a sample.

=============================  ==========  ==========
Run                            Stage 2     Flash
=============================  ==========  ==========
tt, trim 0 (``--at trim=0``)   41.7 uA     73.7 uA
tt, trim 16                    47.8 uA     69.4 uA
tt, trim 31 (``--at trim=31``) 53.1 uA     61.0 uA
ss -40 C 1.71 V, trim 16       44.7 uA     63.5 uA
ff 125 C 1.71 V, trim 16       49.7 uA     61.2 uA
=============================  ==========  ==========

The flash keeps more than 60 uA in its lowest branch at both ends of the trim
range, so the common-mode return holds the flash's operating point (finding
DR1 of the design review).

Note that the flash diodes cut off for a few nanoseconds in every period while
the flash holds: stage 4 then tracks a stage-3 residue whose DAC has not
switched yet, so the flash input briefly carries four times the stage-3 input.
The least current over the record is 0.14 uA at tt, 0.0002 uA at ss -40 C
1.71 V and 1.3 uA at ff 125 C 1.71 V. At the flash's own sampling instants the
branch has recovered to the values in the table, but whether the recovery
leaves an error in the held flash sample has not been measured separately.

4. Headroom
===========

Headroom is given as the least of |Vds| - |Vdsat| over the sampling instants of
the stage that the device serves (stage 1 for its own S/H devices, stage 2 for
the residue output and the common-mode sink), for the p side of stage 1.

================================  =========  ===============  ===============
Device                            tt (V)     ss -40 C 1.71 V  ff 125 C 1.71 V
================================  =========  ===============  ===============
S/H Ie source (PMOS)              0.060      0.019            0.063
S/H Ie cascode (PMOS)             0.640      0.593            0.544
S/H memory device (NMOS lvt)      0.109      0.154            0.046
S/H output copy cascode           0.739      0.487            0.838
Gain-2 output device (PMOS lvt)   0.259      0.240            0.241
Gain-2 output cascode             0.427      0.406            0.242
Common-mode sink (NMOS)           -0.046     -0.010           -0.129
Common-mode sink cascode          0.251      0.354            0.124
================================  =========  ===============  ===============

The common-mode sink sits in the linear region at every corner, by up to
0.13 V at ff 125 C 1.71 V. Its drain is held by its cascode, which stays in
saturation, so the sink current still does not follow the next stage's pin
voltage to first order, but its output resistance is lower than planned. The
S/H Ie source has only 19 mV at ss -40 C 1.71 V. Both are open items for the
corner work and are not yet mended.
