.. ============================================================================
.. calibration.rst: start-up calibration on transistors against its replay
.. ============================================================================

===================================
rawcurrent-adc start-up calibration
===================================

1. What is compared
===================

The staircase bench runs the converter with the logic in the loop from the
supply ramp through ``cal_done`` into its staircase, reads the 80 forced
conversions back from the code register, and prints the cycle count, the
five sums of back-end differences and each sum's distance from 128. Beside
that run it replays the same search on block runs at the same corner
(rawcurrent.prediction, section 8) and prints the replay's sums and forced
codes, the band of trims whose sums are 128, and the predicted trim. Until the staircase took the search into its own run, a
separate calibration bench made these figures, and the sections below name
it where its runs are quoted. The figures below are schematic.

2. Start-up
===========

With reset released 210 ns after the supply ramp, the first forced
conversion of the search read back-end code 16 for 24 at tt, ss and ff, and
at ss -40 C 1.71 V the next two were off as well, so the first sum read 118,
108 and 121 (calibration bench in a sign-off run of commit aaaf4c0, whose
prediction step then failed for another reason, design failure 26). Released
700 ns after the supply ramp, every forced conversion read 23 or 24 and 7 or
8 at tt and ss (design failure 27). The benches now release reset there and
the README asks for that delay.

3. Resolution of the search
===========================

One trim step (about 0.24 % at tt) moves the sum of the 8 differences by
128 x 0.0024 = 0.31 of a count, and the sum is a whole number, so one count
spans about three trim steps. Over those steps the sums sit at 127 to 129, and
which trim the search ends on depends on where the back end's transitions fall
against the forced residues to a few hundredths of a uA. At tt with reset
released late (calibration bench, release moved by hand, device bypass in the converter and
in the back end), the converter's sums were 129, 127, 128, 128 and 128 (trim
15) and the replay's 129, 128, 129, 128 and 128 (trim 11): one count apart at
two bits, four steps apart in trim. This is case 4 of the second review. A
finer last stage of the search, or more calibration currents, would be
needed to resolve single steps. With the present currents and the redrawn
core the converter lies one step from the replay at every corner (section 5),
so the calibration_trim row (within one step of the prediction) is met; the
sums still move in steps of two counts there. In the sign-off run of
commit ab38591 (reset released late, bypass in the converter only) the
converter found 15, 21 and 19 at tt, ss and ff against predicted 13, 19 and
21, two steps apart at each corner, with 97 cycles everywhere.

The same resolution sets how far the trim may land from the gain's best
setting: at ff 125 C 1.89 V the long staircase read trim 21 without device
bypass and 19 with it, and trim 19 lost code 1 (design failure 26).

4. Calibration currents
=======================

The calibration DAC steers a base current and three binary steps (k0, k1, k2)
into the stage-1 p input, so the eight points lie at base + k x step. A back-end
code is 4 uA wide at the stage-2 input, and its ideal transitions lie at even
currents referred to the stage-1 input with either forced digit. The eight
points tile one back-end code only if each step, times the stage-1 gain, is at
least 0.5 uA, which is 0.26 uA at the input at the lowest trim (gain 1.92).
A smaller step leaves a gap, and a transition inside it holds every sum at 128
over several trims (design review, R17). The steps should also be even, and no
point should lie within about 0.1 uA of an ideal transition.

The cal_steps bench drives cal_dac from the bias cell into the stage-1 input,
which the S/H diodes, the Ie sources and the 1 Mohm || 0.5 pF source hold at
its operating voltage (0.58 to 0.69 V over the points below). It settles each
k for 200 ns and prints the eight currents, the seven steps and each point's
distance from the nearest even uA (clearance). The first cut drew the steps
from single W=0.42 copies at L=6.4, 3.2 and 1.6. The present design draws
them from one, two and four units of W=2 L=9.5, with the base at 15.15 uA at
tt. Both sets of figures are schematic, from ``make cal_steps_corners`` and
``make cal_steps_mismatch`` on commit f3d17a3 (first cut) and commit 45f51cd
(present design).

The table gives the smallest and largest of the seven steps and the smallest
clearance, in uA at the stage-1 input.

=======================  =====  =====  =========  =====  =====  =========
\                        First cut                Present design
-----------------------  -----------------------  -----------------------
Point                    Min    Max    Clearance  Min    Max    Clearance
=======================  =====  =====  =========  =====  =====  =========
tt 27 C 1.80 V           0.216  0.236  0.061      0.323  0.323  0.122
ss -40 C 1.71 V          0.218  0.250  0.005      0.329  0.330  0.146
ff 125 C 1.89 V          0.196  0.299  0.186      0.318  0.318  0.071
ss 125 C 1.71 V          0.161  0.198  0.070      0.328  0.329  0.139
ff -40 C 1.71 V          0.226  0.282  0.112      0.314  0.315  0.062
=======================  =====  =====  =========  =====  =====  =========

The next table gives the 20 mismatch draws at tt (seeds 1 to 20). The step
from k = 3 to 4 swaps k2 for k1 and k0, so it carries the mismatch of every
device and spreads the most.

=====================================  =========  ==============
Figure                                 First cut  Present design
=====================================  =========  ==============
Smallest step, mean                    0.205      0.314
Smallest step, σ                       0.015      0.009
Smallest step, worst draw              0.165      0.289
Step from k = 3 to 4, σ                0.042      0.012
Largest over smallest step, worst      1.58       1.12
Base (k = 0), σ                        0.41       0.39
=====================================  =========  ==============

In the present design the smallest step at any corner is 0.314 uA (ff -40 C
1.71 V). Less 3σ of the k = 3 to 4 step (3.7 % of the step at tt) it is
0.279 uA, above 0.26 uA. The points run from 15.15 to 17.41 uA at tt and from
14.83 to 17.66 uA over the five points of the table, so the flash input stays
within 64 uA with d1 = 0. The base moves by 0.6 uA over corners, which is more
than the free room between two points, so the clearance is 0.12 uA or more at
tt and at ss and 0.06 to 0.07 uA at the fast corners. The base's own mismatch (σ
0.39 uA) moves all eight points together and leaves no clearance in some
draws, as does an input offset. The tiling does not depend on it.

With the present currents the calibration and staircase benches were run at
tt with the extracted sh_core and no device bypass (``signoff sim
signoff/adc.toml calibration`` and ``staircase``, commit 63d3792). The table
gives the converter's sums beside the replay on block runs.

=========  ========================  =====
Run        Sums, bit 4 to bit 0      Trim
=========  ========================  =====
Converter  127, 129, 129, 128, 129   18
Replay     127, 128, 130, 130, 129   24
=========  ========================  =====

The search took 97 cycles. The first-cut currents held every sum at 128 from
trim 16 to 22 on the same core (design review, R17), while trial 20 now sums
to 129. The staircase at trim 18 returned 62 codes (codes 2 and 57 missing)
with a worst error of 1 LSB. The replay differs from the converter by one
count at bit 3, which moved the trim by 6 steps (calibration_trim, then
pending).
The coupling of the held gates to the diode gates in the drawn core, the
second cause in R17, was mended afterwards (design failure 28); section 5
gives the runs on the redrawn core.

5. On the extracted core at three corners
=========================================

The figures of this section come from the sign-off run in the clean-clone
``.ci/run`` of commit 0227c61: the redrawn sh_core extracted in every
converter bench and block run, the calibration currents of section 4, no
device bypass. The sign-off run of commit ab405b4, on the same extraction
with its parallel fingers merged (design failure 32), printed the same trims,
sums, dead bands and forced codes at all three corners (compared line by
line). The calibration bench prints, for each bit of the search, the
trial trim and the eight back-end codes with d1 = 0 and with d1 = +1, from
the converter with the logic in the loop and from the replay on block runs.
The replay also sums the differences at all 32 trims; the dead band is the
run of trims over which that sum is 128.

==========  ==========  ========================  =========  ========================  =========
Corner      Converter   Converter sums,           Replay     Replay sums,              Dead band
            trim        bit 4 to bit 0            trim       bit 4 to bit 0            (replay)
==========  ==========  ========================  =========  ========================  =========
tt          17          128, 130, 130, 129, 128   18         128, 130, 130, 128, 130   11 to 18
ss          22          127, 129, 128, 128, 129   23         127, 129, 128, 128, 128   18 to 23
ff          21          128, 130, 128, 129, 128   20         128, 130, 128, 129, 129   15 to 20
==========  ==========  ========================  =========  ========================  =========

Corners: tt 27 C 1.80 V, ss -40 C 1.71 V, ff 125 C 1.89 V. Every search took
97 cycles, and the converter's trim lies one step from the replay's at each
corner, so the calibration_trim row is met. The staircase bench of the same
run, which calibrates on its own, found the same trims (17, 22, 21) and read
0, 0 and 1 LSB with 64, 64 and 63 codes; at ff the level of code 62 reads 63.

The forced back-end codes of the converter, for the eight calibration points
in order of k. The replay's codes are the same at every bit where its trial
and its sum are the same as the converter's:

::

    tt  bit 4  trim 16  d1 =  0: 23 23 23 24 24 24 24 24   d1 = +1:  7  7  7  8  8  8  8  8
        bit 3  trim 24  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
        bit 2  trim 20  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
        bit 1  trim 18  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  7  8  8  8  8  8
        bit 0  trim 17  d1 =  0: 23 23 23 24 24 24 24 24   d1 = +1:  7  7  7  8  8  8  8  8
    ss  bit 4  trim 16  d1 =  0: 23 23 23 23 24 24 24 24   d1 = +1:  7  7  7  8  8  8  8  8
        bit 3  trim 24  d1 =  0: 23 23 23 24 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
        bit 2  trim 20  d1 =  0: 23 23 23 23 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
        bit 1  trim 22  d1 =  0: 23 23 23 23 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
        bit 0  trim 23  d1 =  0: 23 23 23 24 24 24 24 24   d1 = +1:  7  7  7  7  8  8  8  8
    ff  bit 4  trim 16  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  8  8  8  8  8  8
        bit 3  trim 24  d1 =  0: 23 24 24 24 24 24 24 24   d1 = +1:  7  7  7  8  8  8  8  8
        bit 2  trim 20  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  8  8  8  8  8  8
        bit 1  trim 22  d1 =  0: 23 24 24 24 24 24 24 24   d1 = +1:  7  7  8  8  8  8  8  8
        bit 0  trim 21  d1 =  0: 23 23 24 24 24 24 24 24   d1 = +1:  7  7  8  8  8  8  8  8

Every point now reads one of two neighbouring codes, so the eight points
straddle one back-end transition on each side and no gap holds a sum at 128
for want of a point (R17). The dead band is still 8 trims wide at tt and 6 at
ss and ff, 1.5 to 2 % of gain, because the sum moves in steps of two: at tt
the replay's sum goes from 126 to 128 between trims 10 and 11 and from 128 to
130 between 18 and 19. In the residue table of that run the d1 = +1 residues
lie within about 0.15 uA of the d1 = 0 residues mirrored about zero (for
example 31.39 and -31.54 uA for points 2 and 3 at trim 10), and the back end's
transitions near +32 and -32 uA read +32.08 and -32.19 uA, so a d1 = 0 point
and a d1 = +1 point cross their transitions at the same trim. Where the
search ends inside the band depends on which trims it tries, not on the gain:
at ff the staircase trim 21 sits at the top of the band and loses code 62.
Placing the calibration base so that the two sets of points interleave
rather than mirror, half a point step apart, would halve the steps of the
sum; this has not been tried.

6. Input offset
===============

``make calibration_minus2`` and ``make calibration_plus2`` hold the input at
-2 and +2 uA instead of zero during calibration. Both were run at tt on
commit aaaf4c0, with reset released 210 ns after the supply ramp and device
bypass in the converter:

==========  ======  =====  ===================================
Input (uA)  Cycles  Trim   Sums, bit 4 to bit 0
==========  ======  =====  ===================================
-2          97      16     120, 131, 130, 129, 129
+2          97      16     117, 132, 130, 130, 130
==========  ======  =====  ===================================

Both found the same trim as the zero-input run of the same setting (16, with
sums 118, 131, 130, 129, 129), and the offset moved no sum past 128 after
the first bit. The first bit's sum in all three is low for the start-up
reason of section 2; the runs were not repeated with the later reset
release.

7. Staircase with mismatch
==========================

``make staircase_mismatch`` runs the staircase bench at ss -40 C 1.71 V with
two fixed mismatch draws (signoff takes no fewer than two), on the drawn
core as extracted with its fingers merged and the other cells as schematics.
The runs below made the start-up calibration with the logic in the loop and
the 64 steps in one converter run. The bench now makes the calibration run
first and the 64 steps in a second run with the trim it settled to loaded
through ``trim_in``, which the runs below were not repeated with.
Run at commit 0bf613e, two runs side by side, 1741 and 1746 s of analysis:

==========  =====  ===========  ======  =============================================
Draw        Trim   Worst error  Codes   What the codes show
==========  =====  ===========  ======  =============================================
10001       20     4 LSB        54      codes 3 to 63 for ideal 0 to 63, an offset of
                                        3 codes at the bottom; a code repeats and
                                        one is skipped every five to ten codes
                                        (13 13, 18 18, 21 21, 26 26, 29 29, 36 36,
                                        46 46); the top four steps all read 63
10002       31     2 LSB        50      one code low from ideal 1 to 35 (code 0
                                        twice); from ideal 40 on only even codes,
                                        each twice (38 38, 40 40 ... 60 60, then
                                        62)
==========  =====  ===========  ======  =============================================

Both draws miss the staircase rows (1 LSB, 64 codes); the nominal runs at ss
read 0 LSB and 64 codes (section 5). The second draw's search ran to the top
of the trim range, 31. The skipped and repeated codes are those of a stage
or flash comparator whose decision threshold moved by a large part of its
redundancy, and the offset of the first draw is that of the input path; this
is what review items R12 and R14 of the review of the corner work set out to
budget (comparator offset 3 uA σ at a stage, 1 uA at the flash), and their
analysis and repair are planned, not done. The rows stand in
``signoff/pending`` under the sweeps configuration.

8. Replay of the search
=======================

The prediction is made from block runs at the corner, in four steps.

1. A settled table of the stage-1 residue into stage 2, over every trim and
   calibration point, with no clock.
2. Clocked runs of stage 1 into stage 2 at trims 0, 16 and 31. Each trim
   follows the conversions that the search makes just before it (the first
   forced conversion three times before trim 16, as through reset, and
   otherwise the last three of the bit before, at the trim the search then
   holds). The clocked residue, read 2 ns before ph2 falls, less the settled
   one is interpolated over trim and added to the table.
3. Back-end runs around the forced residues, in three passes, which place
   its transitions to 0.11 uA and give the band of trims whose sums are 128.
4. The search itself. For each bit the sixteen held residues of its trial
   trim run through the back end in the converter's order, after the same
   lead as in step 2, and the bit is kept or cleared on their sum as the
   logic does.

Step 4 is needed because the back end's transitions move with the levels
before them. At ff 125 C 1.89 V the 7-to-8 transition reads -32.293 uA in
the interleaved passes of step 3 and -32.385 uA with each level after a
+31 uA one. Step 2 is needed because the held residues lie 0.013 to 0.017 uA
(tt) and 0.052 to 0.076 uA (ff) above the settled ones.

The table gives the staircase benches of the clean-clone CI run of commit
57cf3d5 (kit cells extracted) at tt, ss and ff. The row at ff 125 C 1.71 V
takes the converter from ``signoff sim`` at commit f168fee, the same
circuit, and the replay from that bench's block runs, with the clocked runs
of step 2 made beside them (the first lead of trim 16 then taken from the
bit before) and step 4 run with the code of commit 57cf3d5.

===============  =========  ========================  =========  ========================
Corner           Converter  Converter sums,           Replay     Replay sums,
                 trim       bit 4 to bit 0            trim       bit 4 to bit 0
===============  =========  ========================  =========  ========================
tt               18         128, 130, 130, 128, 130   18         128, 130, 129, 128, 129
ss               22         127, 129, 128, 128, 129   24         127, 128, 130, 129, 129
ff               22         127, 129, 127, 128, 129   22         127, 129, 127, 128, 129
ff 125 C 1.71 V  24         126, 128, 129, 129, 129   26         126, 128, 129, 128, 129
===============  =========  ========================  =========  ========================

At ff the replay reads every one of the 80 forced codes of the converter. At
tt it reads two d1 = 0 points one code low (trims 20 and 19) and still ends
at the converter's trim. The hold shift of step 2 reads 0.0133 to 0.0173 uA
at tt, -0.0038 to 0.0010 uA at ss and 0.0518 to 0.0756 uA at ff. At ss the fourth d1 = 0 point of trim 24 (31.99 uA)
and at ff 125 C 1.71 V the third of trim 26 (32.21 uA) read 23 in the replay
and 24 in the converter, so the searches part and end 2 steps apart.

9. Not run
==========

The offset runs of section 6 were not repeated with the present currents,
the redrawn core or the later reset release, and not at ss and ff. The trims
of sections 3 and 6 are figures of the first-cut currents. The staircase with
mismatch was run at ss only, with two draws, and not traced to the
comparators and stages that moved.
