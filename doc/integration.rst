.. ============================================================================
.. integration.rst: integration method and reltol on a short staircase
.. ============================================================================

===================================
rawcurrent-adc integration settings
===================================

1. Short staircase
==================

The integration bench runs the whole converter with the logic in the loop on a
staircase of 16 levels. cal_skip is held high and trim_in is set to 16, so the
logic loads trim 16 as it leaves reset and no calibration is run. The input
rests at -5 uA (code 29) and then steps through the centres of codes 30 to 45
(-3 to +27 uA), one level per 50 ns clock period from period 22 on. It is fed
as a Norton current into each pin through 1 Mohm in parallel with 0.5 pF, with
1 ns edges, and the supply and reference ramp up over the first 100 ns.

The staircase crosses two kinds of decision. Codes 31 and 32 part at 0 uA on
the middle comparator of the flash alone, since the ideal digits of stages 1
to 4 are the same on both levels. Codes 39 and 40 part at +16 uA on the upper comparator
of stage 1.

Two deck parameters select the setting, and the control block applies them
with ``option`` before the analysis, over the gear method of the converter
benches and the reltol of the sign-off header.

==============  ===============================================
Parameter       Meaning
==============  ===============================================
gear            1 for gear, 0 for the trapezoidal rule
tolerance       reltol of the analysis
==============  ===============================================

Everything else is the same in every run: KLU, xtrtol = 7, the 0.5 ns step of
``tran``, which also bounds the time step, one thread, and a 2.3 us record. The script after each run prints
the returned and ideal codes and reads the analysis time, timepoints and Newton
iterations from the ``rusage all`` report in the run's log.

2. Results
==========

The four runs were made on the schematic at tt 27 C 1.80 V with ``make
integration``, which calls ``signoff sim signoff/long/sweeps.toml integration
--corner tt_027C_1v80 --at gear=0,1 --at tolerance=1e-3,1e-4 -j 2`` and so runs
two at a time. Every run held trim 16 to the end. The table gives the code
returned at each level.

=========  =====  =========  =========  =========  =========
Level      Ideal  Trap       Trap       Gear       Gear
(uA)       code   1e-3       1e-4       1e-3       1e-4
=========  =====  =========  =========  =========  =========
-3         30     30         30         30         30
-1         31     31         31         31         31
1          32     32         32         32         32
3          33     33         33         33         33
5          34     34         34         34         34
7          35     35         35         35         35
9          36     **37**     36         36         36
11         37     37         37         37         37
13         38     38         38         38         38
15         39     39         39         39         39
17         40     40         40         40         40
19         41     41         41         41         41
21         42     42         42         42         42
23         43     43         43         43         43
25         44     44         44         44         44
27         45     45         45         45         45
=========  =====  =========  =========  =========  =========

The trapezoidal rule at reltol 1e-3 read 37 for the 9 uA level. The three other
runs agree with each other and with the ideal code at every level, across both
thresholds. The comparator outputs were not recorded, so which decision went
wrong is not known.

The next table gives each run's cost as ``rusage all`` reported it. Newton
iterations are the transient iterations of that report.

=================  ===========  ==========  ==========  ==========  ==========
Setting            Codes off    Analysis    Accepted    Rejected    Newton
                                time (s)    timepoints  timepoints  iterations
=================  ===========  ==========  ==========  ==========  ==========
Trap, 1e-3         1 of 16      235.6       8882        1750        58236
Trap, 1e-4         0 of 16      811.8       28252       11447       167619
Gear, 1e-3         0 of 16      507.8       15150       4878        95304
Gear, 1e-4         0 of 16      1296.2      40178       17072       222600
=================  ===========  ==========  ==========  ==========  ==========

ngspice measures the analysis time on the clock, and the load average of the
8-core machine lay between 4 and 10 during the runs. The timepoints and
iterations do not depend on the load and rank the four settings in the same
order as the times.

3. Choice of setting
====================

Gear at reltol 1e-3, the setting that the converter benches already use, is the
cheapest that returns the same codes as the others. The trapezoidal rule at
reltol 1e-3 takes 0.46 times its analysis time but misread one level, as in
design failure 19. At reltol 1e-4 the trapezoidal rule reads every level right
but takes 1.6 times the analysis time of gear at 1e-3 and 1.9 times its
accepted timepoints. Gear at 1e-4 takes 2.6 times. The converter benches keep
gear at reltol 1e-3.

4. Not run
==========

Only tt 27 C 1.80 V was run, on one staircase of 16 levels at trim 16, without
mismatch and without calibration. The ss and ff corners, the other stage-1
threshold at -16 uA, runs with calibration, and changes to xtrtol were not
run. A bound on the time step other than 0.5 ns is in section 5.

5. Device bypass
================

With ``.option bypass=1`` ngspice keeps the currents and charges of a MOSFET
whose terminal voltages moved less than the tolerances since its last
evaluation. The converter spends most of its analysis time loading the
1328 kit MOSFETs (7357 circuit equations), and most of them sit still while
the clock edges move the switches and latches. ``make integration_bypass``
runs the same short staircase at gear and reltol 1e-3 without and with
bypass, side by side, at tt 27 C 1.80 V on the schematic. The table comes from
the same two runs made with a working copy of the integration deck that set
bypass from a parameter, as the committed deck now does:

==============  ===========  ==========  ==========  ==========  ==========
Setting         Codes off    Analysis    Accepted    Rejected    Newton
                             time (s)    timepoints  timepoints  iterations
==============  ===========  ==========  ==========  ==========  ==========
No bypass       0 of 16      467.7       15214       4989        95484
Bypass          0 of 16      280.7       15206       4995        95547
==============  ===========  ==========  ==========  ==========  ==========

Both runs returned the ideal code at every level, with nearly the same
timepoints and iterations, and bypass took 0.60 times the analysis time. The
two ran at once, with one other converter run on the 8-core machine. The
block decks of the trim prediction were tried with bypass too and went back
without it (design failure 26). That
working copy also tried, one at a time and without bypass, a 2 ns bound on the time step (one level off by
1 LSB), chgtol 1e-13 (codes up to 18 LSB off), abstol 1e-10 and vntol 1e-5
(no change in timepoints); none of them is used, and the deck that ran them
is not committed. About three quarters of the
timepoints fall in the 6 ns after each clock edge, where the clock generator,
the latches, the DAC switches and the logic move one after another.

The long staircase (staircase bench, calibration in the loop, reset released
700 ns after the supply) was then run at ss -40 C 1.71 V and ff 125 C 1.89 V
without and with bypass (``signoff sim signoff/adc.toml staircase`` on commit
209e26f with the bypass option set each way). Without bypass: 0 and 0 LSB, 64
and 64 codes, trims 19 (ss) and 21 (ff). With bypass: ss 0 LSB, 64 codes,
trim 20; ff 1 LSB, 63 codes (code 1 read 0), trim
19. Since a setting that moves a printed code is not a property of the
circuit, no sign-off bench uses bypass: the converter benches and the block
decks of the trim prediction all run with ``.option bypass=0`` (design
failure 26), and CI time is bought with shorter benches instead (README,
section 2).
