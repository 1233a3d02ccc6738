.. ============================================================================
.. operating_point.rst: supply, settling, branch currents and headroom
.. ============================================================================

=====================================
rawcurrent-adc pipeline operating data
=====================================

Every figure in sections 1 to 4 comes from the chain bench
(``benches/chain.sp``), a transient of the bias cell, the clock generator, the
calibration DAC (off), stage 1, stages 2 to 4 and the flash, each block on its
own supply source, with the trim held by bench sources through kit buffers. The
input is a square of +60 and -60 uA differential through the 1 Mohm || 0.5 pF
Norton sources, changing at every rising clock edge, so every conversion sees a
full-scale step. All figures are schematic, from runs with the trapezoidal
rule: the chain bench was not moved to gear with the converter benches (design
failure 19), and its figures have not been repeated with gear. The runs are
``make chain`` and ``signoff sim signoff/long/sweeps.toml chain --corner
CORNER`` with the ``--at`` settings named in each table.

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
inside the 0.1 % settling target. At ss -40 C 1.71 V the comparison is given
in section 7.5, and at ff it has not been run. The step responses of the two
cascoded diode loops are given in section 5.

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

5. Diode loop step response
===========================

The I-V diode of the sample-and-hold and the diode of the residue gain mirror
each sit under a cascode with the gate tied to the cascode's drain (on vcn and
on vcpl), so each closes a local loop with two poles. The diode step bench
(``benches/diode_step.sp``) runs stage 1 with the bias cell, trim code 16 and
stage 2 and the flash as its load, with every sample-and-hold tracking for the
whole record. The S/H diode is stepped by 64 uA through the 1 Mohm || 0.5 pF
Norton sources with 1 ns edges, loaded by its switch, memory gate and both
comparator copies. The residue diode is stepped by its own DAC at a fixed
input: the forced digit moves one 16 uA unit off the p-side mirror input (to 48
uA) or onto it (to 112 uA), through a kit buffer and the steering gates, with
the output devices and the trim DAC on the same gate. A first short run reads
Ie at the corner and shifts the pin currents, so that every branch settles
within 0.4 uA of 48 or 112 uA. The bench integrates with gear at reltol 1e-4. A
run of the same deck at reltol 1e-3 at tt gave the same figures within 0.01 %.

The overshoot is given in percent of the step. The final value is the average
from 180 to 190 ns after the step, and the settling error is read 20 ns after
the bench edge. The figures are schematic, from ``signoff sim
signoff/long/sweeps.toml diode_step --corner CORNER`` at tt_027C_1v80,
ss_n40C_1v71 and ff_125C_1v89, and at ff_125C_1v89 with ``--at vdd=1.71`` for
ff 125 C 1.71 V. The table gives the overshoot.

========================  =======  ===============  ===============  ===============
Loop, final branch        tt (%)   ss -40 C 1.71 V  ff 125 C 1.71 V  ff 125 C 1.89 V
========================  =======  ===============  ===============  ===============
S/H diode, 48 uA          0.01     0.02             0.05             0.04
S/H diode, 112 uA         0.50     0.05             1.47             1.37
Residue diode, 48 uA      0.41     1.06             0.17             0.04
Residue diode, 112 uA     1.16     1.35             0.91             0.77
========================  =======  ===============  ===============  ===============

The next table gives the settling error 20 ns after the step, in percent of the
final value, against the 0.1 % target.

========================  =======  ===============  ===============  ===============
Loop, final branch        tt (%)   ss -40 C 1.71 V  ff 125 C 1.71 V  ff 125 C 1.89 V
========================  =======  ===============  ===============  ===============
S/H diode, 48 uA          0.007    0.001            0.009            0.009
S/H diode, 112 uA         0.001    0.005            0.007            0.005
Residue diode, 48 uA      0.091    0.077            0.151            0.137
Residue diode, 112 uA     0.021    0.024            0.048            0.041
========================  =======  ===============  ===============  ===============

Both loops are well damped, with 1.5 % of overshoot at most. The S/H loop
settles within 0.01 % in 20 ns at every corner. The residue loop misses the
target at 48 uA at ff 125 C. Its tail comes from the vcpl line rather than the
local loop. Waveforms written from copies of the tt and ff 125 C 1.71 V decks
show the current crossing its final value about 8 ns after the step and then
following the line. The mirror cascodes couple the step into that line, which
the bias cell holds through a weak diode. The bench prints the kick as
``residue_diode_48_vcpl_kick_mv``: 8.0 mV at tt, 3.0 mV at ss -40 C 1.71 V, 8.8
mV at ff 125 C 1.71 V and 8.1 mV at ff 125 C 1.89 V. The mirror current follows
the line as it recovers over some tens of nanoseconds. This is open. In this
bench the line also carries the stage-2 mirror, whose DAC does not switch. In
the converter it carries the mirrors of all four stages, and two of them switch
at the same instant, so the kick there has not been measured.

The figures above were taken with the first-cut residue mirror (L=0.35
cascodes). With the mirror of design failure 23 (L=0.7 cascodes at twice the
width) the same bench, on the schematic at commit 4dc2af7, gives the settling
errors below. The S/H steps kick vcpl by 4 to 34 mV, and the residue step at
48 uA by 6.5, 4.4, 13.5 and 13.7 mV against 8.0, 3.0, 8.8 and 8.1 mV with the
first cut. Both loops now miss 0.1 % at 48 uA, except the residue loop at tt
and ss. This is open.

=====================  =======  ===============  ===============  ===============
Loop, final branch     tt       ss -40 C 1.71 V  ff 125 C 1.71 V  ff 125 C 1.89 V
=====================  =======  ===============  ===============  ===============
S/H, 48 uA             0.312    0.159            0.724            0.644
S/H, 112 uA            0.009    0.021            0.037            0.027
Residue, 48 uA         0.070    0.084            0.258            0.264
Residue, 112 uA        0.027    0.027            0.045            0.041
=====================  =======  ===============  ===============  ===============

6. Comparator supply current
============================

The comparator's input copies hang on the S/H memory gates, and with their
cascodes, the threshold sinks and the I-V loads they form a preamplifier that
runs at all times. The StrongARM latch has its tail off while ``latch`` is low
(reset). The comparator supply bench (``benches/comparator_supply.sp``) puts
the +16 and -16 uA comparators of a stage on one pair of gates, each on its own
supply meter, with the bias cell, a latch clock timed as stage 1's through 50
ohm, and a residue gate and a logic input on every output. The input alternates
between +8 and +24 uA, so the +16 uA comparator changes its decision every
period and the -16 uA comparator never does. Both decided correctly in every
period at every corner.

The branch figures are the channel currents of the PMOS devices on the supply:
the two loads, the latch's cross-coupled pair and its four reset switches, the
two inverters of each output buffer and the four NAND devices of the SR latch.
Gate and junction charge drawn through the supply pins is left as not assigned.
Evaluation is the 24 ns while ``latch`` is high and reset the other 26 ns of
the period, each averaged over eight periods. The figures are schematic, from
``signoff sim signoff/long/sweeps.toml comparator_supply --corner CORNER`` at
tt_027C_1v80, ss_n40C_1v71 and ff_125C_1v89. The table gives the current of the
+16 uA comparator in uA.

==========================  =====  =====  ===============  ===============  ===============  ===============
Branch                      tt     tt     ss -40 C 1.71 V  ss -40 C 1.71 V  ff 125 C 1.89 V  ff 125 C 1.89 V
                            reset  eval   reset            eval             reset            eval
==========================  =====  =====  ===============  ===============  ===============  ===============
Copies, sinks and loads     38.3   44.5   38.8             42.3             37.3             46.5
StrongARM latch             5.1    0.3    3.4              0.1              6.8              1.7
Output buffers              0.4    0.6    0.3              0.4              0.9              1.1
SR latch                    0.0    1.2    0.0              1.1              0.4              1.6
Not assigned                -0.5   -0.4   -0.6             0.0              0.0              -1.3
Total (supply meter)        43.3   46.0   42.0             44.0             45.3             49.7
Total, decision unchanged   43.2   44.9   41.9             42.9             45.3             48.5
==========================  =====  =====  ===============  ===============  ===============  ===============

Averaged over the period a comparator draws 44.6 uA at tt, 43.0 uA at ss -40 C
1.71 V and 47.4 uA at ff 125 C 1.89 V, of which the preamplifier carries 41.3,
40.5 and 41.7 uA.

Reset cuts the latch's static current. During reset the four reset switches
hold the latch's outputs and internal nodes at the supply, and the tail is off,
so no current flows through them. After a decision in evaluation one output
sits at each rail and no path remains either. The latch's supply charge is
drawn at the start of reset, when the reset switches recharge its nodes (3.4 to
6.8 uA averaged over reset). The buffers and the SR latch draw only switching
current, mostly in evaluation. There the comparator whose decision changes
draws 1.1 to 1.2 uA more than the one whose decision stays, which is the SR
latch switching.

The preamplifier is not cut. Its load voltages must settle to the held sample
before the latch fires, 1.5 ns after the S/H enters hold, which leaves no time
to restart it within the hold phase. Its copies also sit on the memory gates,
so switching their current would move charge on the gates that store the
sample. The loads carry 3.5 to 9.3 uA more in evaluation than in reset. This
agrees with the latch kickback noted in the cell, which pulls the load nodes
down as the tail turns on, after which the loads recharge them. The load node
waveforms were not examined.

7. Trim DAC matching
====================

The trim DAC adds 0 to 31 steps of 0.005 of the residue mirror diode current to
each output of the stage-1 gain mirror, so that one code moves the gain by
0.25 %. Every leg copies the diode through the same unit finger, a
pfet_01v8_lvt of W = 0.42 um and L = 1.68 um, whose W/L is a quarter of a
diode finger's. Bits 0 to 2 are binary legs of one, two and four fingers. Bits
3 and 4 are decoded by kit-transistor gates into three thermometer legs of
eight fingers, on from codes 8, 16 and 24. Every leg has its own cascode on
vcpl at the diode cascode's current density, so the unit drains sit where the
diode's drain does, and is steered to the output or dumped, so the load on
the diode never changes with the code. The untrimmed stages 2 to 4 carry the
two thermometer legs that code 16 turns on, held on (trim_fixed).

The table gives the sizes and the reason for each.

==================  =======  =====================  ==================  =================================================
Leg                 Fingers  Mirror device          Cascode             Reason
==================  =======  =====================  ==================  =================================================
Bit 0               1        W 0.42, L 1.68, nf 1   W 0.5, L 0.7, nf 1  least area at W/L 0.25, the minimum width
Bit 1               2        W 0.84, L 1.68, nf 2   W 1, L 0.7, nf 2    two unit fingers
Bit 2               4        W 1.68, L 1.68, nf 4   W 2, L 0.7, nf 4    the 4-finger instance
Legs 3, 4 and 5     8        two 4-finger           two, one per        repeated instance, so the legs keep their
                             instances              instance            ratio at the corners (design failure 31)
==================  =======  =====================  ==================  =================================================

The switches are pfet_01v8_lvt at L = 0.35 um, W = 0.42 um on bits 0 to 2 and
W = 1 um on the thermometer legs, as before.

7.1 Sizing
----------

The worst step is the one onto a thermometer leg, where eight fingers replace
the seven of bits 0 to 2, so 15 finger draws enter it on each side, and the
jump sums the p and n sides. The 20-draw run of the binary DAC gave a standard
deviation of 0.025 nominal steps for the bit-0 step, one finger a side, which
is the measured unit. From it the worst step of the segmented DAC is expected
at 0.025 x sqrt(15) = 0.097 nominal steps, and that of a binary DAC of the same
fingers at 0.025 x sqrt(31) = 0.14. Both lie under the 0.17 that a half step
at 3 sigma allows, but the binary one with little margin, and the thermometer
legs cost one leg more on each side and four gates. A smaller unit can't be
used, because W/L 0.25 at the minimum width fixes L = 1.68 um. One finger's
threshold spread is 13 mV (10.89 mV um over sqrt(W L)), and the bit-0 figure,
0.035 of a step on each side, puts its effect at 2.7 % of the finger's current
per 10 mV. This measured figure is used in place of a DC gm/Id, because the
jump is an incremental gain.

7.2 Steps over mismatch
-----------------------

The trim-step bench (``benches/trim_steps.sp``) holds the residue cell and
the trim DAC with the bias cell, fed by 80 uA bench sinks on the diode nodes
and loaded by stage 2's sh_core and sh_out, tracking. In one run it sweeps the
code from 0 to 31 at d1 = +1 and again at d1 = -1, and takes the jump as half
the difference of the residue. A step is the change of the jump from one code
to the next, in units of 0.25 % of the code-16 jump. ``make trim_steps`` runs
20 fixed draws at tt and prints the smallest and largest step of each draw
and over the draws. The table gives the figures, all schematic, for the
binary DAC (commit ef8a732) and the segmented DAC (commit bdbe07e).

===============================  ==========================  ==========================
Figure (nominal steps)           Binary DAC                  Segmented DAC
===============================  ==========================  ==========================
Smallest step, 20 draws          -0.003 (draw 4, 15 to 16)   0.729 (draw 8, 7 to 8)
Largest step, 20 draws           1.397 (draw 6, 3 to 4)      1.162 (draw 17, 23 to 24)
Largest standard deviation       0.245 (15 to 16)            0.119 (23 to 24)
Bit-0 step, standard deviation   0.025                       0.029
===============================  ==========================  ==========================

The steps onto the thermometer legs (7 to 8, 15 to 16 and 23 to 24) have
standard deviations of 0.107, 0.099 and 0.119 and means of 0.95, 0.94 and
0.95, so every step lies between 0.60 and 1.31 at 3 sigma, inside the half
step. Note that 20 draws give the standard deviation only to about 16 %.

The next table gives the smallest and largest step without mismatch at the
three corners (``signoff sim signoff/long/sweeps.toml trim_steps --corner
CORNER``), and the span from code 0 to code 31 in percent of the code-16
jump.

===============  ==========================  ==========================  =========  =========
Corner           Binary DAC, steps           Segmented DAC, steps        Binary     Segmented
                                                                         span (%)   span (%)
===============  ==========================  ==========================  =========  =========
tt 27 C 1.80 V   0.526 to 1.137              0.970 to 0.974              7.80       7.54
ss -40 C 1.71 V  0.861 to 1.549              0.844 to 0.992              7.44       6.95
ff 125 C 1.89 V  -0.367 to 1.328             0.998 to 1.097              8.14       8.22
===============  ==========================  ==========================  =========  =========

The binary DAC was not monotonic at ff even without mismatch (design failure
30). In the segmented DAC every leg holds its ratio at tt. At ss and ff bits
0 and 1, the only legs not drawn from the 4-finger instance, part from it by
up to 16 % of a step, and the whole DAC moves with the corner against the
L = 0.5 um diode (0.90 of its nominal current at ss, 1.06 at ff), so its span
at ss falls short of the 7.75 % that 31 steps of 0.25 % make.

The segmented DAC was also drawn 20 times at ss and ff (``signoff sim
signoff/long/sweeps.toml trim_steps --corner CORNER --samples 20 -j 2 --out
FOLDER``, then ``python3 benches/trim_steps.py FOLDER --draws 20``, commit
bdbe07e). The table gives the figures over the draws, with the band of mean
plus and minus 3 sigma over all steps. The binary DAC was drawn at tt only.

===============  ========  ========  ===========  ============
Corner           Smallest  Largest   Largest      Mean -3 sigma
                 step      step      sigma        to +3 sigma
===============  ========  ========  ===========  ============
tt 27 C 1.80 V   0.729     1.162     0.119        0.60 to 1.31
ss -40 C 1.71 V  0.689     1.232     0.149        0.52 to 1.42
ff 125 C 1.89 V  0.815     1.168     0.091        0.71 to 1.26
===============  ========  ========  ===========  ============

Every band lies inside half a step, at ss by 0.02 only, where the spread of
a finger is about a quarter larger than at tt.

7.3 Gain at codes 0, 16 and 31
------------------------------

The table gives the residue gain of stage 1 from the stage1_gain bench
(``signoff sim signoff/long/sweeps.toml stage1_gain --corner CORNER --at
trim=0,16,31``), schematic, before (commit ef8a732) and after (commit
bdbe07e). The DAC jump referred to the input read between 31.935 and 31.999 uA
in every run.

===============  ======  ======  ======  ======  ======  ======
Corner           Code 0          Code 16         Code 31
---------------  --------------  --------------  --------------
\                Before  After   Before  After   Before  After
===============  ======  ======  ======  ======  ======  ======
tt 27 C 1.80 V   1.9362  1.9362  2.0162  2.0126  2.0930  2.0842
ss -40 C 1.71 V  1.9210  1.9210  1.9992  1.9902  2.0688  2.0545
ff 125 C 1.89 V  1.9102  1.9102  1.9902  1.9929  2.0714  2.0707
===============  ======  ======  ======  ======  ======  ======

The code-16 gain is also the gain of stages 2 to 4, whose trim_fixed is the
same two legs. It moves by -0.18 % at tt, -0.45 % at ss and +0.14 % at ff, and
its spread over the corners narrows from 1.3 % to 1.1 %, set mostly by the
gain mirror itself (code 0). The trim range at ss is 6.7 % of the code-16
gain against 7.4 % before.

7.4 Load on the diode nodes
---------------------------

The gate area on each diode node rises from 2.8 to 21.9 um². At tt and code 16
the DAC's mirror devices present 115 fF of gate capacitance (cgg from an
operating point), and the imaginary part of the admittance at ip at 10 MHz
rises by 108 fF when the DAC is added to the residue cell. Scaled by area, the
binary DAC presented about 15 fF, so about 100 fF is added to each of ip and
in. The DAC has 82 MOSFETs against 50 and trim_fixed 20 against 6, so the
converter holds 74 more. The chain bench at ss took 190 s of analysis against
143 s before, 296 against 268 s at the 200 ns period, and the diode step bench
76.9 against 73.5 s. Each pair ran side by side on a machine shared with
other work, so these times are loose.

7.5 Settling with the added load
--------------------------------

The diode step bench of section 5 was run on both DACs at ss -40 C 1.71 V,
where the branch current is lowest, and at ff 125 C 1.89 V (``signoff sim
signoff/long/sweeps.toml diode_step --corner CORNER``, schematic, commits
ef8a732 and bdbe07e). The table gives the residue loop's settling error 20 ns
after the step, in percent of the final value, and its overshoot.

=====================  ==============  ==============  ==============  ==============
Residue loop           ss error (%)    ss overshoot    ff error (%)    ff overshoot
                       before / after  before / after  before / after  before / after
=====================  ==============  ==============  ==============  ==============
Final branch 48 uA     0.081 / 0.083   1.11 / 1.17     0.264 / 0.268   0.00 / 0.00
Final branch 112 uA    0.027 / 0.031   1.30 / 1.23     0.041 / 0.042   0.36 / 0.22
=====================  ==============  ==============  ==============  ==============

The added 100 fF moves the settling error by 0.004 % at most. The loop stays
inside 0.1 % at ss and still misses it at 48 uA at ff, where the tail comes
from the vcpl line (section 5). The vcpl kick of the 48 uA residue step reads
4.69 against 4.41 mV at ss and 13.43 against 13.72 mV at ff.

The S/H linearity bench, which loads stage 1's S/H with the residue cell and
the trim DAC at code 16, was run before and after as well (``signoff sim
signoff/adc.toml sh_linearity --corner CORNER``, extracted core, the rest
schematic). Its deviation from the best-fit line reads 0.0821, 0.0810 and
0.0702 uA at tt, ss and ff against 0.0767, 0.0745 and 0.0696 uA before, with
a limit of 0.5 uA.

The chain bench at ss -40 C 1.71 V (``signoff sim signoff/long/sweeps.toml
chain --corner ss_n40C_1v71``, with and without ``--at period=200n``) gives the
residue read as stage 2 samples it. The table gives the mean of the two
conversions of each sign.

==========================  ===============  ===============  ===============  ===============
Run                         +60 uA, before   +60 uA, after    -60 uA, before   -60 uA, after
==========================  ===============  ===============  ===============  ===============
50 ns period (uA)           55.046           54.843           -55.375          -55.138
200 ns period (uA)          55.707           55.449           -55.707          -55.449
==========================  ===============  ===============  ===============  ===============

The 50 ns values lie 1.1 to 1.2 % (positive) and 0.6 % (negative) below the
200 ns ones with either DAC, so the DAC does not change them. They do not
measure the residue loop alone, however. At the 50 ns period the four conversions read
54.541, -54.979, 55.145 and -55.297 uA (segmented DAC), so the residue still
rises by about 0.6 uA over 100 ns, while the 200 ns run samples about 2 us
later. The cause has not been traced and is open.
