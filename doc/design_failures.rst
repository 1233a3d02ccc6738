.. ============================================================================
.. design_failures.rst: failures met during design, with cause and fix
.. ============================================================================

==============================
rawcurrent-adc design failures
==============================

Each failure below was met in a simulation of this project. The cause and the
fix are given so that the same trap is not walked into twice.

1. Model bin errors on multi-finger PMOS
========================================

A pfet_01v8 of W = 6.4 um in four fingers stopped ngspice with "Vsat at
current temperature is not positive" in the kit's bin 13. Finger widths from
about 1.2 to 1.75 um at L = 1 um hit that bin whenever nf > 1. Devices were
redrawn with 2 um fingers or as single fingers.

2. Reference pin left off the reference diode
=============================================

The first bias cell put its reference diode on vbn, not on iref, so no current
flowed anywhere and every line floated. The diode now sits on iref, and the line
is taken through a poly resistor with a MIM capacitor, which also filters it.

3. PMOS DAC switches off at ss -40 C
====================================

The residue DAC units were first steered by pfet_01v8_lvt switches with their
body at vdd. With the mirror inputs near 0.85 V at ss -40 C 1.71 V, body effect
left them off and the jump fell from 64 to about 17 uA. The switches are now
NMOS lvt devices, whose sources sit below the mirror input.

4. Residue mirror gain off by up to 8 %
=======================================

With cascodes of the same size as the mirror devices, the gain at trim code 16
was +4.8 % at tt, -1.9 % at ss -40 C and +8 % at ff 125 C. The mirror devices
sat near the edge of saturation (0.25 V) and the diode-side cascode went into
triode at ff 125 C, where the lvt threshold is small. All cascodes of the mirror,
the replica and the trim DAC were made twice as wide at L = 0.35 um, which gave
-0.8 %, -1.1 % and +0.8 %.

5. Sample-and-hold copy gain 0.977
==================================

A plain diode with its drain on the pin and a memory copy whose drain is held by
a cascode see different drain voltages, so output conductance cost 2.3 % of
full scale. Each diode now reaches its pin through a cascode matched to the copy
cascodes on vcn, and the copy gain is within 0.26 % at five corners.

6. Half-size dummy short by a few percent
=========================================

An exactly half-size dummy left 0.1 to 0.15 % of gain on the memory gate. It is
drawn 0.52 um wide against the 1 um switch.

7. Logic clocked twice per edge in co-simulation
================================================

With an unknown band between in_low and in_high, adc_bridge passed 0-x-1 and
Icarus counted two rising edges. The bridges now switch at vdd/2 with no band.

8. Power measure failed on a supply current
===========================================

A measure of par('v(vdd)*i(Vvdd)') stopped ngspice with "unknown controlling
source". The bench now averages i(Vvdd) and forms the power in a param measure.

9. Converter transient limited to 0.1 ns steps
==============================================

ngspice caps the time step at the print step, so a print step of 0.1 ns made the
first converter run take over 20 minutes. The print step is 0.5 ns, and only the
nodes that the post script reads are saved.

10. Kit delay cell stops the run at ss -40 C
============================================

sky130_fd_sc_hd__dlygate4sd3_1 fails ngspice's model check ("Dsub negative" in
a pfet_01v8_hvt bin) at ss -40 C. The clock generator takes its delays from
clkdlybuf4s50_1 and clkdlybuf4s25_1, which run at every corner.

11. Latch decisions at random in the comparator bench
=====================================================

With trapezoidal integration and a 0.1 ns step limit, the StrongARM latch
resolved a 20 mV input the wrong way, and 5 ps steps showed that the error was
numerical. The comparator bench uses gear integration, which matches the 5 ps
result at the same run time.

12. Comparator kickback larger than the signal
==============================================

With bare diode loads the latch kicked the load nodes by 0.15 V, several mV of
it differential, which beat a 1 uA input. A MOS capacitor of about 0.2 pF on each
load node holds the kick down.

13. Threshold sinks 17 % low
============================

A five-device series stack of W = 2 um sinks gave 3.3 uA instead of 4 uA,
because of body effect in the upper devices, so the thresholds sat 2.5 and 5 uA
low. The devices are 2.4 um wide, which gives 3.9 to 4.2 uA over corners.

14. Linearity bench read before the bias had settled
====================================================

With the bias cell in place of the bench's own bias network, the first level of
the sample-and-hold staircase read 9.7 uA off, because the bias lines were
still settling 100 ns after the supply ramp. The staircase now starts 300 ns
later.

15. Earlier corners' results lost on a new run
==============================================

``signoff sim`` empties the bench's run folder before it starts, so a run of a
bench at a second corner removed the records of the first. Runs that are to be
compared now go to folders of their own (``--out``), or all corners run in one
call.

16. A list of codes judged as a figure
======================================

The sine bench printed its codes as ``codes = 1,5,...`` on standard error, and
sign-off read every ``name = value`` line as a figure, so the run showed a
figure ``codes`` with no number. Lists are printed as ``codes: ...``.

17. Residue table by DC sweep too slow
======================================

With the kit models in HSPICE compatibility every point of a DC sweep of stage 1
fell back to gmin stepping, about 0.25 s a point, for 640 points a corner. The
residue table is a transient with one 40 ns dwell a setting and no clock, read at
the end of each dwell; the script refuses a record in which the residue still
moves by more than 0.005 uA over the last half of a dwell.

18. Logic not found by a command bench
======================================

The shared hook-up names the logic ``$ROOT/build/cosim/adc_digital.vvp``, and
only deck benches get ``$ROOT`` replaced, so in a command bench the name points
nowhere. The ripple bench links the logic under that name (as ngspice passes
it on, in lower case) inside its run folder, and its script fails on any
co-simulation failure message in the log.

19. Latch decisions at random in the converter benches
======================================================

The converter benches integrated with the trapezoidal rule at reltol 1e-3, as
the comparator bench had before failure 11. The back-end block run of the trim
prediction (tt, mismatch seed 3) read codes 12 and 28 where neighbouring levels
read 7 and 23; run again with gear, 7 of its 34 coarse levels changed and the
staircase became monotonic. The quiet staircase of the ripple bench at ss -40 C
1.71 V read 36, 47 and 37 among codes 31 to 33. Every converter bench and both
block runs of the prediction now integrate with gear (``.option klu
method=gear``), which costs about 2.2 times the analysis time of the trapezoidal
rule on the back end (410 s against 188 s for the same 42 periods). On a short
staircase of the converter at tt with trim 16 loaded, the trapezoidal rule at
reltol 1e-3 misread one of 16 levels, and no setting that read them all was
cheaper than gear at reltol 1e-3 (integration settings, section 3).

20. Time reversals between ngspice and the logic
================================================

With gear integration, ngspice rejected a time step just after many clock edges
and backed up by 1.2 to 4.3 ps, behind the time that Icarus had already reached.
Icarus can't go back, and its co-simulation shim printed "time reversal" errors,
319 of them over the benches of one CI run, most at ff 125 C (149 in the
staircase bench alone). The logic resolved time to 1 ps, so each backup spanned
more than one tick. The logic and its co-simulation wrapper now resolve time to
10 ps, and a 1.2 us converter run at ff 125 C 1.89 V that had reported a
reversal at every clock edge from 450 ns on reports none.

21. Back-end end transitions outside their search windows
=========================================================

The trim prediction looked for the back end's first and last transitions
within 3.5 uA of their ideal places, -60 and +60 uA. With mismatch seed 2 at tt
neither lay inside, and the residue_jump bench stopped. The windows now reach
from 50.5 to 68.5 uA on each side; at seed 3 the transitions lay at -63.3 and
+53.1 uA.

22. Residue DAC units 1.9 % low
===============================

The stage-1 DAC jump, referred to the input, read 31.35 uA at tt, 31.24 uA at
ss -40 C 1.71 V and 31.32 uA at ff 125 C 1.89 V against 32 uA, so full scale
came out about 2 % large and the staircase returned 62, 62 and 60 codes. The
units (W=5, L=10, one finger) drew 15.7 uA where the 0.8 ratio to the reference
diode (W=6.25, L=10) gives 16 uA. The two widths fall in different bins of the
kit's model, which moved the unit's threshold. The diode is now five fingers of
2.5 um and each unit four of the same finger, with the 20 uA legs of the bias
cell drawn like the diode. The unit switches were widened from 1 to 2 um, so
the unit drains sit within 0.15 V of the diode's. A tracking run of stage 1
into stage 2 then gave 32.00, 31.93 and 31.95 uA (0.00, -0.23 and -0.17 %).

23. Residue gain moving by 3.6 % over corners
=============================================

At trim 16 the residue gain of stage 1, tracking into stage 2, read 1.981 at
tt, 1.990 at ss -40 C 1.71 V and 2.033 at ff 125 C 1.89 V, and 1.962 at ss
125 C 1.71 V. The calibrated trim therefore spread from 10 to 21 over the
three corners, and the untrimmed stages 2 to 4 carried the same error. Three
causes were found in the stage1_gain bench. The cascoded diode's cascode sat in
its linear region at ff 125 C (0.04 V across it) and at ss 125 C (0.08 V),
because the weak vcpl diode left too little room. The L=0.35 cascodes, with
0.3 V across the diode-side one and 0.8 V across the output one, moved the two
mirror drains apart through drain-induced barrier lowering. And the common-mode
sinks, which each carry both replica currents (about 180 uA), sat in their
linear region, so their current followed the output voltage and cost up to
2 % of gain at ff. The cascodes are now L=0.7 at twice the width, the vcpl
diode is W=3 instead of W=2, and the sinks and their cascodes are twice as
wide. The gain at trim 16 now reads 2.016, 1.999 and 1.990 at the three
corners, 1.999 at ss 125 C 1.71 V, 1.980 at ff 125 C 1.71 V and 2.014 at ff
-40 C 1.71 V (stage1_gain bench, schematic).

24. Memory gate track facing the switch phase
=============================================

The first layout of sh_core ran the four gate tracks of each array row in one
stack (gp, gn, inp, inn from the top), with phi and phib above. Only gp faced
the phase tracks, and the extraction gave 0.40 fF from gp to phi against
0.04 fF from gn. The sh_linearity bench on the extracted core at tt read an
offset of -2.96 uA, a gain of 0.990 and a deviation of 0.136 uA, against
0.0001 uA, 1.0006 and 0.040 uA on the schematic. The charge that phi leaves on
gp alone becomes a current through a transconductance that moves with the
signal, so it shows as gain error and bend as well as offset. Every p net now
shares a pair of tracks with its n twin between two vss shield tracks, on the
gate and the drain side of both rows. gp and gn then see 0.036 and 0.037 fF to
phi, and the bench reads an offset of 0.020 uA, a gain of 1.0019 and a
deviation of 0.069 uA at tt.

25. Schematic fault no longer reaching the simulation
=====================================================

Once the converter benches simulated the extracted sh_core, the planted fault
that drew the n memory transistor at L = 0.5 in spice/sh_core.spice no longer
changed any bench: sh_linearity read 0.0688 uA at tt with and without it. A
change to the schematic of a drawn cell reaches only its LVS, not the
simulations. The circuit fault now plants its slip in sh_out, which is still
simulated from its schematic (the n-side copy cascode drawn as a
standard-threshold device), and sh_linearity reads 1.00 uA at tt and 1.81 uA
at ff with it (0.39 uA at ss). A slip in the drawn core is planted in its layout script
instead, and LVS of the core catches it.

26. Device bypass moving the residue table, the back end and the trim
======================================================================

Device bypass cut the converter's analysis time to 0.60 of its value with the
same codes (integration settings, section 5), and was set in the converter
benches and in both block decks of the trim prediction. In the first sign-off
run with it, every residue table stopped the prediction: the settled residue
still moved by 0.028 to 0.068 uA between the middle and the end of a dwell
(limit 0.005 uA), at every corner and seed. With bypass a device whose
voltages move less than the tolerances keeps its old currents, and the
residue table creeps towards its operating point in such steps. The residue
table decks run without bypass again (25 s of analysis a table at tt, so
nothing is lost).

The back-end deck was then compared on its own: the residue_jump bench at tt,
seeds 1 and 2 (``signoff sim signoff/adc.toml residue_jump --corner
tt_027C_1v80 --samples 2``), with the table settled and the back end with and
without bypass. With bypass the transitions moved by 0.2 to 0.3 uA (the first
one at seed 1 from -57.769 to -57.547 uA), the span of seed 2 from 127.45 to
126.97 uA, and the replayed trim from 13 to 12; the error figure read 0.488 and
0.906 % against 0.373 and 1.292 %. Bypass buys a 0.60 time for a shift of a
tenth of a back-end step, which the trim prediction can't afford, so the
back-end deck runs without it too.

Last, the long staircase with the calibration in the loop was run at ff
125 C 1.89 V with and without bypass in the converter benches. Without it:
0 LSB, 64 codes, trim 21. With it: 1 LSB, 63 codes (code 1 read 0), trim 19.
The calibration's sums lie within a count or two of 128 over several trim
steps, so a small numerical difference moves the trim, and the codes with
it. A figure that moves with a simulator option is not a figure of the
circuit, so no sign-off bench uses device bypass: the block decks of the trim
prediction and the converter benches all set ``.option bypass=0``, and the
time is found in the benches instead (README, section 2). An earlier version
of this note kept bypass in the converter benches, on the argument that the
trim it moved lay within the search's resolution; that argument let the
simulator choose a code that the staircase row then judged.

27. First conversions of the trim search taken before the bias settled
======================================================================

The converter benches released reset 210 ns after the end of the supply ramp
and 110 ns after the clock started. In the calibration bench of the first
sign-off run after the DAC and mirror repairs, the first forced conversion of
the search read back-end code 16 for 24 at every corner, and at ss -40 C
1.71 V the next two read 16 for 8 and 19 for 24, so the first bit's sum was
118, 108 and 121 at tt, ss and ff where every later sum lay within 3 of 128.
The first decision of the search then went the wrong way, and the trim found
differed from a search on settled blocks by several steps. The DAC unit gates
(vbd) and the calibration currents charge from the 20 uA reference after the
supply comes up, and were still settling. With reset released 700 ns after
the supply ramp (calibration bench at tt and ss -40 C 1.71 V, ``signoff sim``
with the release moved), every forced conversion read 23 or 24 and 7 or 8,
every difference lay between 15 and 17, and cycles stayed at 97. The benches
now release reset 700 ns after the supply ramp, and the datasheet asks for
that delay between supply and reference being up and reset release.

28. Held memory gate kicked by the next input step
==================================================

In stages 2 to 4 and the flash the input steps by up to 64 uA within a
nanosecond after the hold edge, when the previous residue returns to its
tracking state. The first drawing of sh_core coupled each held memory gate to
the diode gate of its own side, so that step moved the held value (in design
review R17 the d1 = +1 stage-2 input read 0.53 mV, 0.8 % of the jump, smaller
than on the schematic). The coupling had four parts. The metal3 straps of gp
and inp ran side by side for 10.7 um (0.85 fF, found by moving the inp strap
away). Every row put a diode unit beside a memory unit four times (about
0.09 fF a pair, found by regrouping the units). The switch strips and the gate
stubs crossed the other gate's tracks. The rest was the switch and its dummy.

The memory gate tracks now run on metal3 over a vss plane on metal2, between
two metal3 vss shields, and the diode gate stubs pass under the plane to their
metal2 tracks beyond it. The memory gate straps are on metal4 over a metal3 vss
strap, so the diode gate and drain tracks that pass under them on their way out
are screened. The diode units fill one half of each row and the memory units
the other, the halves swapped between the rows, with a third dummy finger in
the middle. The centroid of every device stays at the array's centre, and each
device has one unit beside an end dummy, one beside the middle dummy and two
inside. The switches and their dummies sit beside the array between the two
straps of their side, mirrored about the centre. The gate stubs of a p net and
its n twin end level, so gp and gn see the same plane (15.50 and 15.49 fF to
vss, 1.41 and 1.38 fF to their own drains).

The table gives the couplings extracted from both drawings (``signoff extract
signoff/sh_core.toml sh_core``, commits 090cddd and ab02cd1). The switch and
its dummy alone, with their strips and jogs, extract 0.21 fF between their gate
and input terminals, so the new drawing adds 0.15 and 0.13 fF beyond them.

==========  ===================  ===================
Coupling    090cddd (fF)         ab02cd1 (fF)
==========  ===================  ===================
gp to inp   2.136                0.363
gn to inn   2.122                0.341
gp to inn   0.323                0.031
gn to inp   0.408                0.011
==========  ===================  ===================

The hold_kick bench measures the effect on a stage. Two copies of a stage,
each loaded by a next-stage sh_core and sh_out, track +24 uA (then -24 uA in
the next period). About 0.6 to 0.8 ns after the hold edge the input of one copy
moves by 64 uA towards the other sign, through the 1 Mohm || 0.5 pF Norton
sources. The kick is the difference between the copies at the next stage's
sampling instant, in the held gate voltage difference (change from just before
the step) and in the output current. The figures come from ``make hold_kick
CORNER=...`` on commit 8617fd0, and the first row from the same bench with the
layout script of commit 090cddd. On the schematic the kick reads 0 at tt and
ss, and 0.0001 mV and 0.0003 uA at ff.

=======================  ===================  ==================
Core, corner             Gate kick (mV)       Output kick (uA)
=======================  ===================  ==================
090cddd, tt              -0.528, +0.522       -0.973, +0.979
ab02cd1, tt              -0.113, +0.111       -0.208, +0.208
ab02cd1, ss -40 C 1.71   -0.095, +0.095       -0.206, +0.207
ab02cd1, ff 125 C 1.89   -0.135, +0.132       -0.202, +0.203
=======================  ===================  ==================

Each cell gives the step down and the step up. The first row agrees with the
0.53 mV of R17. The kick falls to about a fifth, and more than half of the
coupling that is left belongs to the switch itself. The sh_linearity row on
the extracted core reads 0.0578, 0.0539 and 0.0496 uA at tt, ss and ff
(sign-off run of ``signoff/sh_core.toml`` on commit ab02cd1). On the new
drawing the converter benches read the figures of the README (sign-off run of
commit 0227c61).

29. Calibration steps narrower than an eighth of a back-end code
================================================================

The first-cut calibration steps were single W=0.42 copies of the vbp
reference at L=6.4, 3.2 and 1.6, sized at tt. Into the stage-1 input they gave
steps of 0.216 to 0.236 uA at tt and 0.161 uA at ss 125 C 1.71 V, against the
0.26 uA that makes the eight points tile one back-end code at the lowest trim.
With the points 0.85 uA short of a whole code at the stage-2 input, the
staircase on the extracted core at tt ended at trim 22 (design review, R17).
The narrow devices did not track the reference's 2 um fingers, so their ratio
moved by about 40 % over corners, and the step from k = 3 to 4, where k2
replaces k1 and k0, spread with a σ of 0.042 uA over 20 draws because the
three devices were small and unlike. The steps are now one, two and four
repeated units of W=2 L=9.5, which read 0.314 to 0.330 uA over the corners
and crossings with a σ of 0.012 uA on that step, and the base is lowered to
15.15 uA to keep the points off the ideal transitions (cal_steps bench,
start-up calibration note, section 4).

30. Binary trim DAC not monotonic
=================================

The first trim DAC copied the residue mirror diode into five binary legs of
different shapes: bit 0 at W = 0.42, L = 1.68 um, bit 1 at L = 0.84 um, and
bits 2 to 4 at L = 0.5 um with bit 4 two 1 um fingers (1 um² of
pfet_01v8_lvt). The legs did not keep their ratios even without mismatch. The
trim-step bench read a step of 0.53 nominal steps from code 15 to 16 and 1.14
at every second code at tt, and -0.37 from code 15 to 16 at ff 125 C 1.89 V.
Over 20 fixed draws at tt the step from 15 to 16 had a standard deviation of
0.245 nominal steps and fell to -0.003 in one draw. The DAC is now built from
one unit finger, with bits 3 and 4 decoded into three thermometer segments, and
bit 2 and every segment half drawn as the same 4-finger instance (section 7 of
the operating data).

31. Wide and narrow legs parting at the corners
===============================================

The first segmented DAC drew each segment as one 8-finger device of the unit
finger. At tt every step read 0.97 nominal steps, but at ss -40 C 1.71 V the
step onto a segment read 1.06 and at ff 125 C 1.89 V 0.96, against 0.99 and
1.00 for the step onto the 4-finger bit 2. The kit scales a device's corner
threshold shift with its total width and area, not with its finger width, so
devices of equal fingers and unequal finger counts move apart at the corners.
Bit 2 and each half of a segment are now the same 4-finger instance with its
own cascode, and the steps onto a segment read 0.99 at ss and 1.00 at ff. Bits
0 and 1 are still single devices of one and two fingers, and their steps read
0.84 and 0.92 at ss and 1.10 and 1.05 at ff.

32. Merged fingers that left the extraction
===========================================

The first merge of the extracted core's parallel fingers (layout/merge_fingers.py,
which the converter benches simulate to save device evaluations) wrote each
group of eight 3 um fingers in the schematic's own form, one device of
W = 24 um with nf = 8. The check was made by hand: the staircase deck that
``signoff sim`` wrote at tt, cut to its first 40 periods, run with the
unmerged extraction, the merged one and the schematic core, three runs side
by side, comparing the saved gate voltages at every sample instant (no make
target repeats it). On those 40 periods the
held stage-1 and stage-2 memory gates then sat 7.6 to 7.9 mV below those of the
unmerged extraction at every sample instant, and the first decision of the
trim search (bit 4) went the other way, while they agreed with the schematic core within 0.05 mV. The cause is
the one of design failure 31: the kit's threshold term scales with the
device's total width and area, so one 24 um device with eight fingers is not
eight 3 um devices. The merge now keeps the finger's own width and length and
multiplies the device by the count (m, with the kit's mult so that the
mismatch term draws the figure of that many fingers); on the same 40 periods
the gates agree with the unmerged extraction within 0.02 mV, with the same
trims and codes, in 294 s of analysis against 383 s (from each run's
``rusage all``; the unmerged run shared the machine with two others and the
merged one, made afterwards, ran alone, so the two times come from different
loads). The same term puts the schematic core's memory gates about 7.8 mV
below the drawn core's at tt, which is part of what any comparison of the two
cores reads. The sign-off runs of ab405b4 and b50d9cf read the same staircase,
sine, calibration, ripple and sh_linearity figures as that of 0227c61 on the
unmerged extraction; residue_jump did not, because its mismatch draws
changed.

33. Extraction in the build of a layout fault
=============================================

The first clean-clone run with the merged extraction failed on the layout
fault of signoff/sh_core.toml (a memory unit strapped to the wrong side). The
fault's build is ``make -B layout``, and the ``layout`` target then also wrote
the merged netlist through ``signoff extract``, which matches the layout to
its schematic first and refused the faulty one; the build failed before LVS
could judge the fault, which counts as no catch. ``make layout`` draws the
core again and nothing else; ``make extraction`` writes the merged netlist,
and .ci/run and every bench target call it. In the next clean-clone run the
fault was caught by LVS.

34. Comparator decisions with a slow latch clock at ff
======================================================

The first block deck of the model drove the stage's latch clock from a pulse
source with 1 ns edges through 50 ohm. At ff 125 C 1.89 V the stage-1
comparators returned wrong digits at levels far from their thresholds (the
lower comparator read low at -4 uA and the upper one high at -20 uA), and two
runs of the same deck did not agree. At the -4 uA level the load nodes stood
20 mV apart when the latch clock rose, so the input was not marginal: the
decision went wrong during the slow edge. With 0.1 ns edges, which the kit
buffers of the clock generator give in the converter, the same deck decided
cleanly and gave thresholds of +/-15.34 uA. The model's block decks now use
0.1 ns latch edges. A version of the deck driven from the clock generator
itself was stopped at ff after 8 CPU minutes, over five times the whole
pulse-driven deck, before it ended, so its decisions were not read.

After the comparator's redesign (failure 35) the comparator bench takes its
latch edges as a parameter and counts, at each of the 151 latch edges of its
ramp, the decisions that disagree with the comparator's own trip by more than
1 uA. ``make latch_edges`` at commit 5a39549 ran it with 0.1, 1 and
3 ns edges at ff 125 C 1.89 V and at ss -40 C 1.71 V (schematic, nominal
devices): no wrong decision in any of the six runs. Slower edges moved the
trip of one comparator in four by one 0.5 uA step of the ramp (the +16 uA one
at ff from -0.055 to +0.445 uA, the -16 uA one at ff and ss from -0.055 to
-0.555 uA) and the decision delay from 0.50 to 0.66 ns at ff and from 1.17 to
1.50 ns at ss. The stage block deck in which the failure was met, with the
first-cut comparator, was not run again with slow edges, so the cause of its
wrong decisions stays unexplained; the comparator bench, with the redesigned
comparator on held gates, does not show them.

With the 0.1 ns edges, the first model run at ss -40 C 1.71 V still stopped:
with the supply 50 mV up, the upper stage-1 comparator read high at 15.02
and 15.52 uA, low at 15.98 and 16.48 uA and high again above, a range of
mixed decisions 1.46 uA wide (the lower comparator mirrored it). The fit now
takes a mixed range of up to 2 uA (a stage, 1/8 of its redundancy) or 4 uA
(the flash, 1/8 LSB at the input) as one threshold at its middle, and fails
on a wider one. The cause of the mixed decisions was not analysed.

35. Comparator copies at a longer channel
=========================================

The first try at a lower comparator offset made the input copies W = 12,
L = 1.5, the W/L of the first cut's W = 6, L = 0.75 copies at four times the
area. On nominal devices the decomposition's comparator deck then put the
stage thresholds at about ±12.7 uA instead of ±16 uA, because the copies
carried about 26 % more than a quarter of the L = 0.75 memory device's
current. Two devices of different length do not divide a current by their
W/L. The copies are now W = 9.6 (W/L = 6.4), which puts the thresholds at
+0.09 and -0.09 uA from ±16 uA at tt. The ratio still moves with the corner
more than that of copies at the memory's own length: the model bench fits the
stage thresholds at ±15.25 to ±16.35 uA over the three corners against
±15.28 to ±15.75 uA for the first cut (mismatch note, section 5).

36. Back-end end windows narrower than the back end's offset
============================================================

In the sign-off run of commit 277cdfc, with the redesigned comparator, the
residue_jump bench gave no figure at tt seed 3 and ss seeds 2 and 3: the
back end's first transition lay outside the end window of -68.5 to -50.5 uA
that the prediction searches. The back end's offset, the stage-2 and
comparator terms of the mismatch note, moved its end transitions by up to
11.4 uA from their ideal -60 and +60 uA (ss seed 2 at -50.33 uA, seed 3 at
-71.35 uA), more than the 8.5 uA that the window allowed. The end windows
now reach from -76.5 to -42.5 and from 42.5 to 76.5 uA (commit b1d926d).
Their levels come after the forced windows' in each pass, so the other
figures did not move; ss seeds 2 and 3 now read 0.34 and 0.30 %. tt seed 3
then stops on transition 24, read out of order over 0.111 uA against the
bench's 0.1 uA, whose cause was not analysed.

37. Trim parting from its replay at ss after the comparator redesign
====================================================================

In the same run the converter's calibration at ss -40 C 1.71 V ended at
trim 21 and the replay on block runs at 23, two steps against the row's
one; the first cut met one step at every corner. One of the 40 forced
conversions differs (bit 1, trim 22, d1 = 0, fourth point: the converter
reads 24 and the replay 23), so the sums read 129 and 128 and the two
searches take different branches. The cause is the flat sums of the
start-up search: from trim 20 to 23 they stay within 127 to 129, so one
conversion that lands on a back-end transition moves the search's end by
two steps (start-up calibration note, section 5). Not mended: the row
stands in the pending list.

38. Two OpenMP threads in the staircase and sine runs
=====================================================

The staircase and sine decks set no thread count, so ngspice, built with
OpenMP, evaluated their devices on its default of two threads; every other
deck sets one. In the sign-off runs three staircase runs and the sine thus
put up to eleven threads on the eight cores, and the runs that shared the
cores with them were slowed: the same trim prediction took 640 s of analysis
in a ripple run at the start of the run of commit b0624b3 and 390 s in a
calibration run later in it. The README had given the converter's speed as
that of one thread. Both decks now set one thread. A back-end block deck run
here with one and with two threads wrote the same record, bit for bit, so
the thread count moves no figure.

39. End transitions that move with the levels around them
=========================================================

To shorten the residue_jump runs, the back end's end windows were scanned at
4 uA steps, each step holding a transition split in seven twice, instead of
2 uA steps split in five (commit 90cd3ee). Both give brackets of about
0.08 uA, and the forced windows come first in each pass, so the trims and
the stage-1 jumps of every draw stayed the same. The end transitions did
not: in the sign-off run of commit 90cd3ee the last transition read up to
0.36 uA higher than with the 2 uA steps (ss seed 2 at 70.27 against
69.92 uA, ss seed 3 at 50.29 against 49.93 uA, ff seed 3 at 52.31 against
51.99 uA), and the residue_jump figures of those draws moved from 0.34,
0.30 and 1.01 % to 0.60, 0.65 and 0.68 %. The cause is the back end's memory
of the level before each one, which the design review already put at up to
0.34 uA (R12 of the review of the corner work): the end windows alternate
between the low and high ends, and the levels next to a transition are not
the same in the two schemes. A transition measured on a staircase therefore
carries an uncertainty of about 0.3 uA that the brackets do not show, about
0.3 % of the residue_jump figure. Not mended: the 4 uA steps stay, because
they take 10 back-end levels less a run (18 coarse levels fewer, 8 refined
levels more) and neither sequence is the converter's own, and the residue_jump row stands in the pending list.

40. Top codes lost at ff with the calibration in the staircase's own run
=========================================================================

With the start-up calibration in the same run as its staircase, the
converter at ff 125 C 1.89 V ended the search at trim 21 and returned 63
codes: the levels at +59 and +61 uA read 62 and 63, and code 61 never
appeared (the staircase of the sign-off run of commit 0227c61, which then
calibrated on its own). A fine staircase in
0.25 uA steps with trim 21 loaded put the transitions into codes 62 and 63
between 59.0 and 59.25 uA and between 61.0 and 61.25 uA, 0.75 to 1.0 uA
below their ideal places, and the bottom of the range mirrored the top, so
the error is one of gain. The model, fitted from block runs, put the same
transitions only 0.2 to 0.5 uA low.

Block runs of stage 1 into stage 2 at ff, with the held copies sensed, split
the 62-to-63 error into four terms that add to about -0.9 uA at the input:

- The S/H cascode line vcn had not recovered from the previous phase when
  stage 2 sampled. The held copies, whose drains follow it, read 0.25 uA
  high at 60 uA of signal and about none at 40 uA: the held copy at 60 uA
  read 60.551 uA at a 50 ns period, 60.297 uA at 200 ns, and 60.297 uA at
  50 ns with vcn held by an ideal source (a diagnostic run only). Doubling
  the converter's period moved the top three transitions up by one 0.25 uA
  step. The model's block runs hold the input steady and do not see it.
- The trim ended at the top of the replay's dead band (15 to 20, converter
  21), about -0.3 to -0.5 uA.
- The held S/H copy gain is +0.50 % and linear from ±17 to ±60 uA, about
  -0.31 uA, which the calibration cannot remove.
- The stage-1 DAC units are 0.29 % high, about +0.18 uA.

First attempt: vcn at 160 uA instead of 20 uA, from eight times the replica
diode and eight of its resistors in parallel, so that its voltage stays
where it was (bias cell). In the block run the held copy at 60 uA then read
60.316 uA against 60.297 uA with vcn ideal. In the clean-clone ``.ci/run``
of commit 99dbf0c the staircase returned 64 codes at tt, ss and ff with
every transition more than 48 uA from zero within 0.5 uA of its place
(0.5 uA steps), and residue_jump at tt read 0.0901 and 0.7059 % at seeds 1
and 2 (2.14 and 1.08 % before). The same run moved the replay's dead band at
ff from 15..20 to 14..19 while the converter's search still ended at 21: at
bit 2 (trim 20) the third d1 = +1 point reads back-end code 8 in the
converter and 7 in the replay, so the sums read 128 and 129, the searches
part, and calibration_trim at ff went from 1 to 2 steps. A mend must keep
every row where it holds, so the line went back to 20 uA (commit 86717da).
Not mended. On the present circuit the staircase bench of commit d65c503
returns 64 codes at ff at trim 21 (replay 20), with the transitions from 58
to 62 uA placed 1.0 uA low and from -62 to -58 uA 1.0 uA high in 0.5 uA
steps, so the row holds there at its edge. A mend has to move the
calibration's end and the replay's together, which the calibration's flat
sums (design failure 37) do not allow today. The clean-clone CI run of
commit e1f8d38 reads the same at ff, and at the crossing ff 125 C 1.71 V
the same bench returns 64 codes with every outer transition within 0.5 uA,
while the searches end at 22 and 19.

A second look, with block runs of stage 1 tracking into stage 2 at ss -40 C
1.71 V, tt, ff 125 C 1.89 V and ff 125 C 1.71 V (held current fitted against
the input, as the model's block runs do), found what sets the held gain. The
copy cascodes' drains sit on the next stage's input, 0.21, 0.53, 0.89 and
0.72 V above the diode cascodes' drains on the pins. The L=0.5 cascodes pass
about 1 % of that to their sources, so the memory drain sits 3.6 to 8.3 mV
above the diode drain, and at ff 125 C the memory works near the edge of
saturation. The held gain reads 1.0001, 1.0020, 1.0072 and 1.0057. Holding
the stage-1 outputs at the pin voltage (a diagnostic deck only) takes ff 125 C
1.89 V from 1.0072 to 0.9992. The other terms are small there: vcn +0.10 %,
the switch charge +0.04 %, the Ie sources -0.02 % and the gate junctions
none.

Second attempt (commit d6e34ba, taken out again in ddca307): an upper cascode above each copy cascode in the
S/H output cell, its gate from one Ie finger into a 1/20 replica of the I-V
diode and the upper cascode, so that the copy cascode's drain stays within
about 20 mV of the pin voltage. The same block runs read held gains of
0.9989, 0.9992, 0.9989 and 0.9983, with settling at ss unchanged.
In the staircase bench (``signoff sim`` on that commit's circuit) every
transition more than 48 uA from zero then lies on its place at ff 125 C
1.89 V (0.0 uA in 0.5 uA steps; 1.0 uA before) and within 0.5 uA at tt and
ss, with 64 codes at 0 LSB at all three. The searches end at 22 against the
replay's 23 at ss (1 step, 2 before), at 22 against 20 at ff (2 steps, 1
before) and at 18 against 16 at tt (2 steps, 0 before). At ff the replay's
dead band shrinks to trim 20 alone, and at bits 2 and 1 the third d1 = +1
point reads back-end code 8 in the converter and 7 in the replay; at tt the
converter ends two steps above the top of the replay's band (12 to 16).
calibration_trim goes from met to missed at tt and ff, so the change is left
out, as the first was. At tt and ff the converter's search ends above the
top of the replay's band, which points at the replay: its residue table
settles each setting with no clock, so it does not see what
the clocked S/H and the vcn line (still -0.12 % at ff) add to the forced
conversions.

With the kit's standard cells simulated as extracted from the kit's layouts,
with their junction areas and wiring, instead of as their plain SPICE, the
staircase bench (``signoff sim`` at commit 9545fbb) returns 63 codes at ff
125 C 1.89 V: +59 uA reads 62 and code 61 never appears. The transitions
from 58 to 62 uA still lie 1.0 uA low in 0.5 uA steps, and the search ends
at trim 21 against the replay's 20. The row had held only by about 0.1 uA.

``make residue_jump`` on the circuit of the second attempt read 0.92, 0.68 and 0.21 % at tt
seeds 1 to 3, 0.21, 1.33 and 0.81 % at ss and 0.09, 0.83 and 0.85 % at ff,
against 2.14, 1.08 and none, 0.999, 0.60 and 0.65, and 2.04, 1.25 and
0.68 % on the sign-off circuit, with the replay of that time.

Third attempt (commits d23c446 and 57cf3d5): the same upper cascodes, and a
replay that follows the clocked converter. Two terms had parted the replay
from the converter, and the block runs of neither saw them.

- The residue table settles each setting with no clock. Stage 1 clocked into
  stage 2, read 2 ns before ph2 falls, holds the forced residues 0.013 to
  0.017 uA higher at tt and 0.052 to 0.076 uA higher at ff. The replay now
  takes that shift from clocked runs at trims 0, 16 and 31, each after the
  three conversions that the search makes before it, and interpolates it
  over trim.
- The back end's transitions move with the levels before them. At ff the
  7-to-8 transition read -32.293 uA in the interleaved window passes and
  -32.385 uA with each level after a +31 uA one. The replay now runs each
  bit's sixteen held residues through the back end in the converter's order,
  after the same lead, and decides each bit as the logic does.

In the clean-clone CI run of commit 57cf3d5, with the kit cells extracted,
the staircase returns 64 codes at 0 LSB at tt, ss and ff in 97 cycles, every
transition more than 48 uA from zero lies on its place at ff and within
0.5 uA at tt and ss (0.5 uA steps), and the searches end at 18, 22 and 22
against 18, 24 and 22 from the replay. At ff the replay reads all 80 forced
codes of the converter, so calibration_trim holds at tt and ff (0 steps). At
ss one d1 = 0 point of trim 24 reads one code lower in the replay than in the
converter, and the search ends 2 steps apart, as it did before (21 against
23). At ff 125 C 1.71 V (``signoff sim`` at commit f168fee, same circuit)
the staircase returns 64 codes with every outer transition on its place, the
converter ends at 24 and the replay, on that bench's block runs, at 26 (3
steps before). The sine reads 37.662 dB with a full-scale error of 0.70 %
(0.80 % before). At the crossings the S/H gain at ff 125 C 1.71 V goes from
1.0035 to 0.99659, so the full-scale error from the stage-1 jump at trim 16
reads -0.485 % there and -0.591 % at ff 125 C 1.89 V with the passives high
(0.172 and -0.267 % before), over its 0.3 % budget (corner crossings,
section 3). ``make residue_jump`` has not been run on this circuit and
replay. The staircase row is mended; calibration_trim stays open at ss.
