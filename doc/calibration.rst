.. ============================================================================
.. calibration.rst: start-up calibration on transistors against its replay
.. ============================================================================

==================================
rawcurrent-adc start-up calibration
==================================

1. What is compared
===================

The calibration bench runs the converter with the logic in the loop from the
supply ramp until ``cal_done``, reads the 80 forced conversions back from the
code register, and prints the five sums of back-end differences and each
sum's distance from 128. It then replays the same search on block runs at
the same corner (the stage-1 residue table and the back end near the forced
points, rawcurrent.prediction) and prints the replay's sums beside them, with
the predicted trim. The figures below are schematic.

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

One trim step (0.25 %) moves the sum of the 8 differences by 128 x 0.0025 =
0.32 of a count, and the sum is a whole number, so one count spans about three
trim steps. Over those steps the sums sit at 127 to 129, and which trim the
search ends on depends on where the back end's transitions fall against the
forced residues to a few hundredths of a uA. At tt with reset released late
(calibration bench, release moved by hand, device bypass in the converter and
in the back end), the converter's sums were 129, 127, 128, 128 and 128 (trim
15) and the replay's 129, 128, 129, 128 and 128 (trim 11): one count apart at
two bits, four steps apart in trim. This is case 4 of the second review. The
calibration_trim row (within one step of the prediction) is listed in
signoff/pending; a finer last stage of the search, or more calibration
currents, would be needed to resolve single steps. In the sign-off run of
commit ab38591 (reset released late, bypass in the converter only) the
converter found 15, 21 and 19 at tt, ss and ff against predicted 13, 19 and
21, two steps apart at each corner, with 97 cycles everywhere.

The same resolution sets how far the trim may land from the gain's best
setting: at ff 125 C 1.89 V the long staircase read trim 21 without device
bypass and 19 with it, and trim 19 lost code 1 (design failure 26).

4. Input offset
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

5. Not run
==========

The staircase with one fixed mismatch draw at ss -40 C 1.71 V and the
calibration in the loop (``make staircase_mismatch``) was not run after the
changes of this note. The offset runs were not repeated at ss and ff.
