.. ============================================================================
.. crossings.rst: block benches at the corner crossings
.. ============================================================================

===============================
rawcurrent-adc corner crossings
===============================

1. Sample-and-hold
==================

The sh_linearity bench was run once at the three sign-off corners and at two
crossings of the specification's ranges, on the schematic with the bias cell,
by ``signoff sim signoff/adc.toml sh_linearity --corner CORNER [--at ...]``. The
table gives the printed figures.

=========================  ===========  =======  ==============
Corner                     max_dev_ua   gain     hold_change_ua
=========================  ===========  =======  ==============
tt 27 C 1.80 V             0.0018       1.0003   0.0074
ss -40 C 1.71 V            0.0021       0.9981   0.0023
ff 125 C 1.89 V            0.0221       1.0055   0.0184
ss 125 C 1.71 V            0.0014       0.9993   0.0019
ff -40 C 1.71 V            0.0018       1.0007   0.0104
=========================  ===========  =======  ==============

The linearity row holds everywhere with a wide margin. The copy gain at ff
125 C is 0.55 % high, over the 0.3 % full-scale budget, and is open.

2. Residue cell
===============

The residue cell and trim DAC at code 16 were swept in DC with the bias cell,
the mirror inputs fed by current sources and the outputs loaded by the next
stage's input diodes. The table gives the small-signal gain error at d = 0.

=========================  ===========
Corner                     gain error
=========================  ===========
tt 27 C 1.80 V             -0.8 %
ss -40 C 1.71 V            -1.1 %
ff 125 C 1.89 V            +0.8 %
ss 125 C 1.71 V            -2.1 %
ff -40 C 1.71 V            -0.7 %
ff 125 C 1.71 V            +0.5 %
=========================  ===========

Stage 1 is trimmed, so only stages 2 to 4 carry this error. It is over the
0.5 % target at every corner and is open.

3. Not run
==========

The passive corners against the transistor corners (low resistance and
capacitance with slow transistors, and the reverse) were not run, and neither
were the comparator and clock generator benches at the crossings under the sign-off
command. The comparator and clock generator were run by hand at ss 125 C 1.71 V
and ff -40 C 1.71 V with their own bench bias; the comparator's decision time
was 0.68 and 0.52 ns there and the smallest clock non-overlap 1.53 and 1.11 ns.
