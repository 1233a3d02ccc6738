.. ============================================================================
.. mismatch.rst: mismatch terms of the pipeline against their budget
.. ============================================================================

===========================
rawcurrent-adc mismatch
===========================

1. Decomposition
================

The residue-jump row compares the calibrated stage-1 jump with half the back
end's span, so every mismatch term that moves a back-end code width or the
back end's end transitions moves the row. ``make decomposition`` draws 20
fixed seeds of the kit's mismatch at tt 27 C 1.80 V and runs two short block
decks on each draw, with four stages and the flash side by side, each from its
own cells and each instance its own draw (schematic cells, the stage-1 S/H
from the merged extraction of the drawn core). The static deck forces the
digits and steps each side of each stage's input by 4 uA, which gives the S/H
copy gains, the S/H offset, the residue gains Gp and Gn and the residue line
with its DAC jumps. The comparator deck clocks the latches as the converter
does and finds each decision level to 0.125 uA. The fits are in the
decomposition module of the project's Python package, and the run takes about
90 CPU minutes (18.8 min on five cores).

The budget is that of the architecture (section 11): 0.15 % σ for the copy
gains of stages 2 to 4 and the flash, for the residue gains (Gp + Gn)/2 of
stages 2 to 4 and for DAC units A against B, 1 uA for a stage's offset
referred to its own input, 3 uA for a stage comparator and 1 uA for a flash
comparator. Stage 1's own gain is trimmed, so only its DAC units count in
full.

The next table summarises the first cut, the cells of commit d226c77, over
20 draws. The whole table, with the mean and the lowest and highest draw of
every term, is in section 6.

======================================  ================  ==========
Term (first cut, 20 draws at tt)        σ                 budget (σ)
======================================  ================  ==========
S/H copy gain, stages 2 to 4, flash     0.91 to 1.79 %    0.15 %
Residue gain, stages 2 to 4             0.29 to 0.41 %    0.15 %
DAC units A against B, stages 1 to 4    0.20 to 0.30 %    0.15 %
S/H offset                              2.2 to 3.3 uA     none
Residue mirror offset                   3.1 to 5.3 uA     none
Stage offset, own input                 2.4 to 4.6 uA     1 uA
Stage comparator                        5.05 to 8.11 uA   3 uA
Flash comparator                        6.19 to 7.04 uA   1 uA
======================================  ================  ==========

Every budgeted term is over its budget. The incremental gains are far closer
than the DC ratios of the same pairs (architecture, section 11), but the copy
gains are still about ten times their budget.

2. What sets the residue-jump error
===================================

The estimates of this section are first-order hand estimates from the σ of
section 1. They were not checked against converter runs.

The calibration sums code differences over a window at the stage-2 input that
holds both stage-2 thresholds, and the row's reference is half the back end's
whole span. Stage 2's own copy gain scales the window and the span alike, so it
cancels. What does not cancel is the width of the two stage-2 steps against
the rest of the span. Each step is set by stage 3's copy gain (the mean of p
and n, σ about 1.09 %), stage 2's residue gain (0.34 %) and one DAC unit
(about 0.14 %). Uneven widths enter the calibrated jump at about 0.47 times
the sum of the two step errors, and a copy or residue gain error moves both
steps the same way, so the stage-3 copy gain alone gives about 1.0 % σ of
jump error. Stage 3's own step errors enter at about half that weight.

The flash's outer comparators set the back end's end transitions. Their
offsets change the span by (o3 − o1)/8 at the stage-2 input, out of about
120 uA, which is 0.94 % σ at the first cut's offsets.

Together this is about 1.4 % σ of jump error, against a limit of 1 % of which
the count of the sum already takes up to 0.78 % (architecture, section 11).
The row cannot be met by area. A copy-gain error is the memory device's Vth
against the I-V diode's over the overdrive, ΔVth/Vov: 1.82 mV σ for the pair
of lvt 24/0.75 devices (18 um² each, 5.46 mV·um) over 0.15 V is 1.2 %, which
is what section 1 measures. 0.15 % needs a pair 64 times larger, about
1150 um² a device and some 10 pF on each held gate, whose tracking time
constant against 1.1 mS of gm is then about 10 ns in a 25 ns half period. The
devices stay lvt at 0.15 V of overdrive (design review, DR14 and DR16), so
neither a better-matched device nor a lower gm/Id is open to them.

The offsets do not enter the jump directly. They use the ±16 uA redundancy of
each stage, and the first cut's stage comparator (5 to 8 uA) and stage offset
(2.4 to 4.6 uA) together are about 8.5 uA σ, so the redundancy is about 2σ
wide (design review, R14). A draw that runs a stage out of range loses codes,
and a back-end transition that falls outside its end window leaves the row
without a figure.

The residue_jump row after the comparator's redesign (section 4) reads 2.12,
0.98 and 1.02 % at tt seeds 1 and 2 and ss seed 1, 0.34 and 0.30 % at ss
seeds 2 and 3, and 2.02, 1.22 and 1.01 % at ff seeds 1 to 3; tt seed 3 gives
no figure (sign-off run of commit 277cdfc, with ss seeds 2 and 3 from
``signoff sim`` of the bench at commit b1d926d, whose wider end windows
reach their first transitions at -50.33 and -71.35 uA). With the end windows
scanned at 4 uA steps (sign-off run of commit 90cd3ee) the same draws read
2.14, 1.08, 0.999, 0.60, 0.65, 2.04, 1.25 and 0.68 %, because the end
transitions moved by up to 0.36 uA with the levels around them (design
failure 39). The first eight figures have an RMS of 1.29 % and the second
1.31 %, of the order of the 1.4 % σ estimated above; eight draws do not test
the estimate more closely than that. The back end's end
transitions moved by up to 11.4 uA from their ideal -60 and +60 uA, the
stage-2 offset and comparator terms of section 1 at work.

3. What was mended and what was not
===================================

The next table gives each term over its budget, what meets the budget, and
what was done.

========================  ======================================  ============================================
Term                      What the budget needs                   Done
========================  ======================================  ============================================
S/H copy gain             64 times the memory pair's area         not mended (section 2)
S/H offset                about 10 times the memory pair's area   not mended, for the same reason
Residue gain              4 to 7 times the mirror's area          not mended: the loop already settles to
                                                                  0.07 to 0.26 % in 20 ns (section 5), and
                                                                  its time constant grows with the gate area
Residue mirror offset     10 to 25 times the mirror's area        not mended, as the residue gain
DAC units A against B     2 to 4 times the units' area            not tried: a small part of the jump error
                                                                  (section 2), and the units' gate line
                                                                  carries all eight units of four stages
Stage comparator          copies and loads 3 to 7 times larger    redesigned (section 4)
Flash comparator          about 40 times the first cut's area     redesigned with the stage comparator, its
                                                                  1 uA budget not reached
========================  ======================================  ============================================

The S/H core is not changed, so the drawn core is not redrawn. Its DRC, LVS,
extracted linearity at three corners and layout fault stay as in the sign-off
configuration of the core.

4. Comparator
=============

The comparator's offset referred to the held current has three parts: the
input copies, whose offset is (gm/Id) Ie ΔVth and so set by their area alone,
the I-V loads, whose ΔVth moves one load node, and the latch's input pair. In
the first cut the copies were 4.5 um² (about 3.5 uA σ for the pair), the loads
12 um² of pfet_01v8_lvt (about 3 uA each) and the latch pair 8 um². The
redesign makes the copies 14.4 um² (W = 9.6, L = 1.5), the loads 48 um²
(W = 24, L = 2) and the latch pair 32 um² (W = 16, L = 2), at the same W/L
for the loads and the latch pair. A first try with W = 12, L = 1.5 copies kept
their W/L and moved the nominal thresholds to ±12.7 uA (design failures,
section 35).

The next table gives the comparator terms of the redesign over 20 draws
against the first cut. The whole table is in section 6.

=========================  ==================  ==================
Comparator                 first cut, σ (uA)   redesign, σ (uA)
=========================  ==================  ==================
Stage 1, upper / lower     7.26 / 5.17         4.80 / 3.71
Stage 2, upper / lower     5.05 / 7.24         3.23 / 4.66
Stage 3, upper / lower     8.11 / 7.49         5.52 / 4.76
Stage 4, upper / lower     8.06 / 7.30         5.38 / 4.70
Flash, -32 / 0 / +32 uA    6.52 / 7.04 / 6.19  4.31 / 4.50 / 4.03
=========================  ==================  ==================

The redesign takes every comparator's σ to about 0.65 times the first cut's,
which is less than the copies' and loads' areas alone promise (about 0.5
times). The rest was not broken down. Only stage 2's upper comparator meets
3 uA. Reaching it at every stage needs the copies and the loads larger again,
and the copies' gates load the S/H diode (section 5). The flash's 1 uA is
about twenty times the redesign's area away and is not reached. With the
redesign the stage comparator and stage offset together are about 6 uA σ, so
the ±16 uA redundancy is about 2.7σ wide against the 4σ of the budget.

5. Headroom, settling and step response
=======================================

The comparator bench (``signoff sim signoff/long/sweeps.toml comparator
--corner CORNER``, schematic, the held gates from an I-V diode under its
cascode on vcn as in the S/H) was run on both cells at tt, at ss -40 C 1.71 V
and at ff 125 C 1.71 V. It steps each input by ±1 uA around 0, ±16 and +32
uA on a 0.5 uA grid and prints the offset from a ramp, the delay and the
supply current. The next table gives its figures.

==========================  ==========================  =========  =====  ===============
Cell, corner                Offset at 0, +16, +32       Missed     Delay  Supply per
                            and -16 uA (uA)             decisions  (ns)   comparator (uA)
==========================  ==========================  =========  =====  ===============
First cut, tt               -0.56, -0.06, -0.06, -0.06  0          0.52   47.0
First cut, ss -40 C 1.71 V  -0.56, 0.45, 0.95, -0.06    3          0.95   45.7
First cut, ff 125 C 1.71 V  -0.56, -1.06, -1.06, 0.95   3          0.49   48.7
Redesign, tt                -0.56, 0.45, 1.45, -0.56    3          0.76   55.2
Redesign, ss -40 C 1.71 V   -0.56, 0.45, 0.95, -0.56    3          1.40   54.0
Redesign, ff 125 C 1.71 V   -0.56, 0.45, 0.95, -0.06    1          0.74   56.9
==========================  ==========================  =========  =====  ===============

The offsets are read on the bench's 0.5 uA grid, and a missed decision is a
±1 uA step around a threshold that the output did not follow, so both cells
miss some at the corners where an offset reaches 1 uA. The delay stays below
1.5 ns of the 24 ns that the latch has, and the supply current grows by about
8 uA a comparator, 0.16 mW for the eleven comparators.

The threshold sinks are 4 uA each at every corner in both cells. The
redesign's copies carry more than the first cut's at ss -40 C (23.5 against
17.1 uA at an 80 uA held current, from a copy of the ss deck stopped at
222 ns that prints each device's Vds − Vdsat), so their cascodes keep 39 to
57 mV of saturation margin against 84 to 105 mV in the first cut. The loads,
the copies and the latch pair keep over 0.2 V at both corners.

The model bench (``signoff sim signoff/adc.toml model --corner CORNER``,
schematic, before the model's parameters were refitted) fits the stage
comparators at ±16.27 uA at tt, ±15.25 uA at ss -40 C 1.71 V and ±16.35 uA at
ff 125 C 1.89 V, against ±15.28, ±15.75 and ±15.34 uA for the first cut, and
the flash's outer ones at ±32.47, ±31.47 and ±32.46 uA against ±31.47, ±31.47
and ±30.46 uA. Its model rows are met at all three corners with the redesign.

The diode step bench (``signoff sim signoff/long/sweeps.toml diode_step
--schematic --corner CORNER``, operating point section 5) loads the S/H diode
with both comparator copies, so the larger copies slow its loop. The next
table gives the settling error 20 ns after the step, in percent of the final
value, for the first cut and the redesign.

========================  ===============  ===============  ===============
Loop, final branch        tt               ss -40 C 1.71 V  ff 125 C 1.71 V
========================  ===============  ===============  ===============
S/H diode, 48 uA          0.329 / 0.287    0.131 / 0.181    0.716 / 0.683
S/H diode, 112 uA         0.008 / 0.022    0.019 / 0.019    0.045 / 0.094
Residue diode, 48 uA      0.073 / 0.107    0.083 / 0.128    0.260 / 0.259
Residue diode, 112 uA     0.031 / 0.046    0.031 / 0.048    0.045 / 0.052
========================  ===============  ===============  ===============

The overshoot reads 0.33, 0.47, 0.76 and 1.20 % at tt in the first cut and
0.39, 0.62, 0.88 and 1.15 % in the redesign, in the order of the table. The
S/H diode at 48 uA misses the 0.1 % target in both cells at every corner,
while the operating point note (section 5) records 0.001 to 0.009 % from an
earlier version of the same bench. The cause of that change was not analysed.
The redesign adds up to 0.05 % to the residue loop's error at ss and to the
S/H loop's at 112 uA at ff, and stays inside 0.1 % wherever the first cut
does.

6. Staircase with mismatch
==========================

``make staircase_mismatch`` runs the converter with the logic from the supply
ramp through the start-up calibration and a 64-step staircase at two fixed
draws at tt and at ss -40 C 1.71 V (extracted core, the rest schematic). The
next table gives the run at commit ec95431, with the redesigned comparator,
in which calibration and staircase were one converter run; the bench now
loads the calibrated trim into a second run for the staircase, and was not
run again in that form.

===================  =====  ===========  ======  ======================================
Corner, draw         Trim   Worst code   Codes   Codes lost
                            error (LSB)
===================  =====  ===========  ======  ======================================
tt, draw 1           13     3            61      0 to 2 (offset of +3 codes)
tt, draw 2           21     1            63      63 (offset of -1 code)
ss, draw 1           18     4            55      0 to 2, 7, 15, 23, 27, 33 and 43
ss, draw 2           31     2            54      41, every odd code from 45 to 59, 63
===================  =====  ===========  ======  ======================================

The same ss draws read 4 and 2 LSB with 54 and 50 codes and trims 20 and 31
with the first-cut comparator (commit 0bf613e). At ss draw 2 the search runs
to the end of the trim range. The offsets of both tt draws are the input
offset of stage 1, which no calibration removes. The runs were not analysed
further.

7. Tables
=========

The first table is the first cut's decomposition, the second the redesign's.
Each is written by ``benches/decomposition_table.py`` from its run.

.. include:: mismatch_first_cut.rst

.. include:: mismatch_comparator.rst

8. Not done
===========

The residue mirror, the DAC units and the S/H pair keep their first-cut
sizes, for the reasons of section 3. The S/H core is not redrawn. The
decomposition runs at tt only, and the comparator redesign's offset at ss
and ff was read on nominal devices alone. The residue-jump row and the
staircase with mismatch stay open with their figures in the sign-off's
pending list, as does the trim's agreement with its replay at ss, which the
redesign moved from 1 to 2 steps through one conversion on a back-end
transition.
