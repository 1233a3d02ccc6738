.. ============================================================================
.. design_review.rst: findings on the plan and what covers them
.. ============================================================================

=============================
rawcurrent-adc design review
=============================

1. Findings on the plan
=======================

The plan was read against the requirements before any circuit was drawn, and
each finding below came with a failing case. The table gives the case, its
severity, the change made and the test or run that covers it. Results name the
run that made them. Where no run exists yet the row says so and the item stays
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - DR1
     - Common-mode error doubles at every stage; at trim code 0 the flash
       branch is cut off.
     - high
     - Each residue cell returns the common mode of its own outputs through a
       replica (scaled copies, halved) into cascoded sinks.
     - Residue DC sweep, schematic, tt/ss/ff: output common mode within
       3 to 6 uA of zero at trim 16. Chain bench (schematic, tt,
       ``signoff sim signoff/long/sweeps.toml chain --at trim=0,31``): the
       flash's lowest branch carries 73.7 uA at trim 0 and 61.0 uA at trim 31
       at its sampling instants. The flash diodes cut off for a few ns while
       the flash holds; whether that leaves an error in the held sample is not
       measured (pipeline operating data, section 3).
   * - DR2
     - Full scale neither budgeted nor trimmed; a leaky reference and copy
       drain mismatch lose codes 1 and 62.
     - high
     - Reference through 100 Mohm in every bench; the residue DAC units copy
       the reference diode through L = 10 um devices; S/H diode and copy drains
       held equal by matched cascodes.
     - sh_linearity with the bias cell (schematic): copy gain within 0.2 %
       at four corners and 0.55 % high at ff 125 C (open). Residue DC sweep:
       DAC jump 62.3 uA against 64 at tt. Sine bench at tt (calibrated,
       gear): fitted amplitude 30.58 codes against 30.00, full scale +1.94 %, SNDR 40.57 dB, trim 21. Open, with the staircase_codes row (62, 62 and 60
       codes).
   * - DR3
     - Calibration resolves about three trim steps and can sit on a
       transition.
     - high
     - Bit-exact Python replay of the logic on block curves; calibration
       currents chosen so that no point sits on an ideal transition.
     - Replay tests in pytest and the Icarus bench: 17 of 17 trims and 85 of
       85 sums agree. Calibration bench (schematic, logic in the loop,
       trim predicted from block runs at the same corner): converter trims 21, 20 and 10 against predicted 22, 19 and 11 at tt, ss and ff, one step apart at each corner; at tt with mismatch seed 3 the prediction's sums all read 128 and its trim runs to 31 (residue_jump bench), so case 4 of the second review stands.
   * - DR4
     - Search takes 100 cycles before synchroniser and registers.
     - medium
     - Trim loaded on the edge that starts the next bit.
     - Icarus bench: 97 cycles from reset release in every case.
       Calibration bench with the logic in the loop on transistors (gear, clean-clone CI run of commit 941b361): 97 cycles at tt, ss and ff.
   * - DR5
     - Next stage's input diode cuts off while a stage tracks.
     - high
     - Ie = 80 uA in every stage.
     - Chain bench (schematic, tt): every stage-2 branch keeps 41.7 uA or
       more at its sampling instant over trim 0 to 31, and 44.7 uA at ss
       -40 C 1.71 V (pipeline operating data, section 3).
   * - DR6
     - The jump at -16 uA is never calibrated.
     - high
     - Superseded by case 2 of the second review below.
     - residue_jump bench, schematic, three mismatch seeds at each corner
       (clean-clone CI run of commit 941b361): 0.75, 0.85 and 3.73 % at tt
       (seeds 1 to 3) against 1 %, missed at seed 3, where the back end is
       compressed and the search runs to trim 31. At ss -40 C 1.71 V 0.26,
       0.79 and 1.12 %, missed at seed 3. At ff 125 C no seed gave a figure:
       the back end's transitions 31, 2 and 25 blurred over 0.11, 0.22 and
       0.44 uA, more than the prediction accepts. Open and pending.
   * - DR7
     - No headroom under the residue PMOS diode.
     - high
     - Gain mirror in pfet_01v8_lvt with wide cascodes (L = 0.35 um).
     - Residue DC sweep at ss -40 C 1.71 V: mirror input near 0.85 V, stack
       in saturation, gain error -1.1 %.
   * - DR8
     - CMOS sampling switch off when cold.
     - high
     - NMOS lvt switch with a 0.52 um dummy, sized at ss -40 C with body
       effect.
     - sh_linearity at three corners and two crossings (schematic, bias
       cell): at most 0.022 uA against 0.5 uA.
   * - DR9
     - A matched mirror cannot settle in 20 ns at 16 uA.
     - high
     - Ie = 80 uA; lowest settled branch 48 uA.
     - Chain bench (schematic, tt, ``--at period=200n``): after a
       full-scale step the residue that stage 2 samples lies within 0.03 % of
       its value with a 200 ns period. The same run at ss and ff is not run
       yet. Diode step bench (schematic): the S/H diode loop settles within
       0.01 % 20 ns after a 64 uA step at tt, ss -40 C 1.71 V and ff 125 C
       1.71 V. The residue diode loop misses 0.1 % at 48 uA at ff 125 C
       1.71 V (0.15 %) through the recovery of the vcpl line. Open (pipeline
       operating data, section 5).
   * - DR10
     - CPU plan not credible.
     - medium
     - Converter speed measured first.
     - ``rusage all`` in every converter run (schematic, one thread, gear):
       10 to 18 s of analysis per 50 ns period at tt (staircase, ripple and sine benches, 8 to 12 runs sharing 8 cores; ngspice's analysis time follows elapsed time). The staircase and sine decks ran on two threads until commit 7a6a728 (design failure 38); on one thread, in the sign-off run of commit 90cd3ee, the calibration runs take 11.1 to 11.7 s a period and the staircase runs 10.7 to 10.9 s. Over the 4 CPU-s target; open. CI time was cut by simulating shared runs once (README, CI time): 57.5 min for the whole ``.ci/run`` of that commit, 66.3 min for the same benches at commit 6f600ef on a slower machine.
   * - DR11
     - Return-sink headroom checked at the wrong corner.
     - medium
     - The sinks are cascoded on their own line (0.2 V under the cascode),
       which fits over the next diode at 48 uA and ff 125 C.
     - Residue DC sweep at ff 125 C 1.71 V: gain error +0.8 %.

2. Second review of the plan
============================

Four further cases were found by reading the plan. Each is entered here with
what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Action
     - Status
   * - 1
     - With calibration currents near 28 uA, a +2 uA offset at the input puts
       every forced-zero point in the back end's top code, the sum can never
       exceed 128, and the trim runs to 31.
     - Calibration currents moved to 16.125 + 0.25 k uA, near the stage-1
       threshold. Both forced points now sit near +32 and -32 uA at the
       stage-2 input, far from the ends of the back end's range.
     - fixed in the calibration DAC; runs with input offsets of both signs are
       not built yet
   * - 2
     - One 32 uA unit steered to p or n passes the two jumps through
       different gain mirrors, which one trim cannot correct.
     - Two 16 uA units, one on each side at d = 0, so both jumps are
       16 uA x (Gp + Gn). The units are L = 10 um devices so that they match.
     - fixed in the residue cell
   * - 3
     - The SNDR row can pass with excessive circuit noise, since no bench puts
       noise into the model.
     - The model must add fixed-seed noise sized from .noise at each corner
       and say that it is an estimate.
     - not built yet (model pending)
   * - 4
     - A 0.04 uA difference between block curves and the whole converter can
       move the predicted trim by three steps.
     - The replay must be checked with small input offsets; a finer last
       stage of the search is the suggested cure.
     - calibration_trim met at every corner in the sign-off run of commit
       0227c61 (one step at each, start-up calibration note, section 5);
       the back end's transitions still move by up to 0.34 uA with the
       levels around them (R12 of the review of the corner work), so the
       case is not closed

3. Review of the first cut
==========================

The first cut was read and run against its own records. The table gives each
failing case with the fix and the run that covers it. Cases without a run yet
stay open and are listed in ``signoff/pending`` where they touch a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The sine deck had a ``.tran`` line beside a control block that called
       ``run``, so ``ngspice -b`` simulated it twice. The second run had no
       logic and ``power_mw`` printed ``failed``; the speed figure of 15 to 36
       CPU-s a period counted both runs.
     - high
     - The control block ends with ``quit``. The converter decks solve with
       KLU (``.option klu`` beside the logic hook-up).
     - ``make sine`` at tt (schematic, trapezoidal rule): one analysis in the
       log, 1024 s of analysis for 182 periods, so 5.6 s a period with other
       runs on the machine (``rusage all``). With gear (R3) the same bench
       took 3227 s with 12 runs on 8 cores.
   * - R2
     - ``make sine`` stopped because cal_dac and trim_dac used gates defined
       inside residue.spice, which sign-off does not read for those cells.
     - high
     - The gates are leaf cells of their own (gate_inv, gate_nand2,
       gate_nand3), listed with the other cells.
     - ``make sine`` at tt runs to the end: SNDR 37.26 dB, power 8.30 mW,
       trim 17 with the trapezoidal rule; 40.57 dB, 8.33 mW, trim 21 with
       gear (R3).
   * - R3
     - The converter decks integrated with the trapezoidal rule at reltol
       1e-3, while the comparator bench needed gear.
     - high
     - Every converter bench and both block runs of the trim prediction
       integrate with gear (design failure 19). The logic resolves time to
       10 ps, so that the steps that gear rejects after a clock edge stay
       within one tick of it (design failure 20).
     - With trap, the back-end block run read codes 12 and 28 among 7s and
       23s (tt, seed 3) and the quiet staircase of the ripple bench read 47
       for 32 at ss -40 C. With gear both staircases are clean: the ripple
       bench reads edges of code 32 at -0.125 and 1.875 uA at all three
       corners. On a 16-level staircase at tt with trim 16 loaded (schematic,
       ``make integration``), trap at reltol 1e-3 read 37 for 36 at one level,
       while trap at 1e-4 and gear at 1e-3 and 1e-4 read every level right.
       Gear at 1e-3 is the cheapest of these, 507.8 s of analysis against
       811.8 s for trap at 1e-4 (integration settings, section 3). Device
       bypass took 0.60 times the analysis time with the same 16 codes, but
       moved the block runs of the trim prediction and, on the long
       staircase at ff 125 C 1.89 V, the trim from 21 to 19 with code 1 lost.
       The converter benches keep it for time, the block decks run without
       it (integration settings, section 5; design failure 26).
   * - R4
     - sh_linearity loaded the S/H with stand-ins: a plain PMOS diode for the
       residue cell's cascoded mirror and bare comparator copies.
     - medium
     - The bench loads the core with sh_out, the residue cell with its trim
       DAC at code 16 and both comparators, as in stage 1, and the same deck
       serves both configurations.
     - Schematic at tt: 0.040 uA (0.0018 uA with the stand-ins). Extracted
       core (``signoff run signoff/sh_core.toml``): 0.0767, 0.0745 and
       0.0696 uA at tt, ss and ff.
   * - R5
     - The cascoded diodes of sh_core and of the residue mirror each close a
       two-pole loop, whose step response was not shown.
     - medium
     - Diode step bench (``make diode_step``), pipeline operating data,
       section 5.
     - With the first-cut mirror both loops were damped (1.5 % overshoot at
       most); the S/H loop settled within 0.01 % in 20 ns everywhere and the
       residue loop missed 0.1 % at 48 uA at ff 125 C (0.15 %). With the
       mirror of design failure 23 (schematic, same bench) the 20 ns error
       at 48 uA reads 0.31, 0.16, 0.72 and 0.64 % for the S/H loop and 0.07,
       0.08, 0.26 and 0.26 % for the residue loop at tt, ss -40 C 1.71 V,
       ff 125 C 1.71 V and ff 125 C 1.89 V, with vcpl kicked by up to
       34 mV. A 4x larger vcpl capacitor was tried and not kept (S/H loop
       1.25 % at ss). Open; the staircase still reads 0 LSB at three
       corners.
   * - R6
     - The comparators' input copies and loads draw about 40 uA at all times.
     - medium
     - Not cut. The supply current in reset and in evaluation is recorded by
       branch (pipeline operating data, section 6): reset cuts the latch,
       and the preamplifier runs on because its load nodes must settle to
       the held sample before the latch fires 1.5 ns into hold.
     - ``make comparator_supply`` at three corners: 44.6, 43.0 and 47.4 uA a
       comparator, 41.3, 40.5 and 41.7 uA of it in the preamplifier.
   * - R7
     - The 38.2 dB SNDR figure was made by hand.
     - low
     - Every README figure names its run; the SNDR comes from the sine bench.
     - Sine bench in CI (README, results table).
   * - R8
     - S/H copy gain 0.55 % high at ff 125 C; residue gain of stages 2 to 4
       off by up to -2.1 % at ss 125 C 1.71 V.
     - medium
     - Residue mirror remade (design failure 23); the DAC units now set full
       scale exactly (design failure 22), so the copy gain is judged through
       the full-scale error it causes.
     - Stage-1 gain bench (``make stage1_gain``, schematic, tracking): residue
       gain at trim 16 2.016, 1.999, 1.990, 1.999, 1.980 and 2.014 at tt,
       ss -40 C 1.71 V, ff 125 C 1.89 V, ss 125 C 1.71 V, ff 125 C 1.71 V and
       ff -40 C 1.71 V, so -1.0 to +0.8 %, still over the 0.5 % target at tt,
       ff 125 C 1.71 V and ff -40 C. Copy gain 1.0046 at ff 125 C; full-scale
       error 0.00 to 0.26 % at the six points. The staircase at ss 125 C was
       not run.
   * - R9
     - Full scale about 2 % large, so the staircase could not return 64
       codes.
     - high
     - DAC units drawn as four fingers of the reference diode's 2.5 um finger
       and switches widened (design failure 22).
     - Stage-1 gain bench: DAC jump referred to the input 32.00, 31.94 and
       31.95 uA at the three corners. Staircase with the schematic core
       (``signoff sim signoff/adc.toml staircase`` on commit 4dc2af7): 0, 0
       and 0 LSB, 64, 64 and 64 codes at tt, ss and ff. On the extracted
       core see R16 and R17 of the review of the corner work.
   * - R10
     - The calibrated trim spread over corners: 17, 20 and 5.
     - high
     - The gain error behind the spread was mended in the residue mirror
       (design failure 23).
     - Staircase with the schematic core (same run as R9): trims 16, 19 and
       21 at tt, ss and ff, at least 10 steps (2.5 %) from either end.
       With reset released after the bias settled and device bypass
       (sign-off run of commit ab38591): staircase trims 14, 20 and 19; the
       replay on block runs gives 11 to 13 at tt and 17 to 19 at ss over
       three mismatch seeds, and 26 at ff seed 1 (residue_jump bench, README). On
       the extracted core see R16 and R17 of the review of the corner work.
   * - R11
     - At ff 125 C 1.89 V a 50 mV supply square gave codes 40, 34 and 31 for
       32 (trap integration).
     - high
     - Not mended in the circuit; the converter benches now integrate with
       gear (R3).
     - Ripple bench with gear, schematic: all 64 conversions read 32 at tt,
       ss -40 C 1.71 V and ff 125 C 1.89 V at 50 mV, and at tt and ss at
       100 mV. The waveforms of the trap run were not examined, so the
       mechanism is taken to be numerical only on this evidence.

4. Review of the corner work
============================

The built design was reviewed after the corner work (design review of the
plan, "Review of the built design after the corner work"). The table gives
each failing case with its fix and the run that covers it. R12 and R14 are
planned here and analysed and mended later; until then the rows they touch
stay in ``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R12
     - Mismatch offsets and uneven back-end code widths fail the
       residue_jump row: at tt the stage-1 residue at +16 uA with d1 = 0
       read 34.59, 39.53 and 24.41 uA over seeds 1 to 3 (32 ideal), and seed
       3's back-end end transitions lay at -63.3 and +53.1 uA.
     - high
     - ``make decomposition`` runs every term of the mismatch budget
       (architecture, section 11) over 20 fixed draws at tt. Every budgeted
       term is over its budget. The S/H copy gains (0.91 to 1.79 % σ) and
       the flash's outer offsets set the residue-jump error, and the copy
       gains need 64 times the memory pair's area, which the S/H loop cannot
       settle, so they are not mended; nor are the residue mirror and the
       DAC units (mismatch note, sections 1 to 3).
     - Open. Row residue_jump at 3 seeds and every corner on the extracted
       core: tt 0.15 and 1.50 % at seeds 1 and 2, ss 0.04 and 0.82 %, ff 1.26 % at seed 2; tt and ss seed 3 and ff seeds 1 and 3 give no figure (sign-off run of commit 0227c61) (pending). On the merged extraction (sign-off run of commit ab405b4), whose mismatch draws differ: tt 2.22 and 1.26 % at seeds 1 and 2, ff 3.98, 2.46 and 0.87 %; tt seed 3 and ss seeds 2 and 3 find a back-end end transition outside its window, and ss seed 1 a transition blurred over 0.111 uA, so they give no figure (pending). The back end's transitions also move with the
       levels simulated around them: at tt seed 1 the first and last
       transitions read -59.157 and 58.937 uA when the refinement points of
       the neighbouring transitions lay between them, and -59.355 and
       59.276 uA when only points of the same two transitions did (``signoff
       sim signoff/adc.toml residue_jump`` at tt on commits 7f7e836 and
       b750399); the replayed trim of seed 2 moved from 19 to 22 and its
       figure from 0.82 to 1.50 %. At seed 3 transition 28 reads 28 at
       46.558 uA and 27 at 46.669 uA in both runs, blurred over more than the
       0.1 uA that the window accepts, so that seed gives no figure. A
       spread of about 0.3 uA in the back end's transitions is part of what
       R12 must analyse. With the redesigned comparator (sign-off run of
       commit 277cdfc): tt 2.12 and 0.98 % at seeds 1 and 2, ss 1.02 % at
       seed 1, ff 2.02, 1.22 and 1.01 %; tt seed 3 and ss seeds 2 and 3 find
       the back end's first transition outside -68.5 to -50.5 uA. With the
       end windows widened to -76.5 to -42.5 and 42.5 to 76.5 uA (commit
       b1d926d, ``signoff sim`` at three samples a corner) ss seeds 2 and 3
       read 0.34 and 0.30 % and tt seed 3 stops on transition 24, read out
       of order over 0.111 uA; the other figures do not move. With the end
       windows at 4 uA steps (sign-off run of commit 90cd3ee) the trims and
       jumps stay and the end transitions move by up to 0.36 uA: tt 2.14
       and 1.08 %, ss 0.999, 0.60 and 0.65 %, ff 2.04, 1.25 and 0.68 %, tt
       seed 3 as before (design failure 39). Four draws of nine meet 1 %
       (pending; mismatch note, sections 1 to 3).
   * - R13
     - The binary trim DAC was not monotonic under mismatch: in the residue
       tables the jump fell by 0.054 uA from trim 15 to 16 at ff seed 1 and
       rose by 0.040 uA from 7 to 8 at tt seed 2 (nominal step 0.16 uA).
     - high
     - The DAC is built from one unit finger, bits 3 and 4 decoded into three
       thermometer segments, bit 2 and each segment half drawn as the same
       4-finger instance with its own cascode (design failures 30 and 31).
     - ``make trim_steps`` (20 fixed draws, schematic, commit bdbe07e;
       operating data, section 7): the steps of the jump over the 32 codes
       lie between 0.729 and 1.162 nominal steps at tt, largest σ 0.119
       (code 23 to 24); mean ± 3σ over all steps lies within 0.60 to 1.31
       at tt, 0.52 to 1.42 at ss and 0.71 to 1.26 at ff, inside 0.5 to 1.5.
       The binary DAC read -0.003 to 1.397 with σ 0.245. Met.
   * - R14
     - Comparator offsets of 6 to 8 uA σ at a stage input, with stage-2
       residue offsets up to 7.6 uA, use up the ±16 uA redundancy.
     - high
     - Comparator copies, loads and latch pair made 3 to 4 times larger
       (mismatch note, section 4; design failure 35).
     - Open. ``make decomposition`` over 20 fixed draws at tt reads the stage
       comparators at 3.23 to 5.52 uA σ (5.05 to 8.11 before) and the flash
       at 4.03 to 4.50 uA (6.19 to 7.04), so one of eight stage comparators
       meets 3 uA and no flash comparator meets 1 uA. ``make
       staircase_mismatch`` at commit ec95431 reads 3 and 1 LSB with 61 and
       63 codes at tt and 4 and 2 LSB with 55 and 54 codes at ss -40 C 1.71 V
       (54 and 50 codes before), so the row stays pending (mismatch note,
       sections 4 and 6). In the sign-off run of commit 277cdfc the
       staircase without mismatch reads 64 codes at ff as well (63 before),
       and calibration_trim misses at ss by one conversion on a back-end
       transition (pending). ``make latch_edges`` at commit 5a39549 finds no
       wrong decision with 0.1 to 3 ns latch edges at ff and ss (design
       failure 34).
   * - R15
     - Device bypass moved sign-off figures: at ff the staircase read trim
       21 and 64 codes without it and 19 and 63 with it.
     - high
     - No bench that signoff runs uses device bypass: the converter benches
       (``include_logic.sp``) and the block decks of the trim prediction set
       ``.option bypass=0`` (design failure 26, integration settings,
       section 5). The time was found in the benches (README, CI time).
     - Sign-off run in the clean-clone ``.ci/run`` of commit 0227c61: the
       staircase reads 0, 0 and 1 LSB with 64, 64 and 63 codes at tt, ss and ff (ff: the level of code 62 reads 63, pending row staircase_codes), and the converter's trim lies 1 step from the replay's at every corner (17, 22, 21 against 18, 23, 20), so calibration_trim is met and its pending row is gone. The sign-off run of commit ab405b4, on the extraction with its fingers merged, read the same figures.
   * - R16
     - The converter benches simulated the schematic of sh_core.
     - high
     - sh_core has its layout key in ``signoff/adc.toml``, so every converter
       bench simulates the extracted core (``make layout`` draws it); its
       estimated wire loads went when it was drawn (commit 89ccf46). The
       pending row sh_core-in-converter is gone.
     - Same sign-off run: every converter bench and block run of that sign-off run simulates the extracted core. Sine at tt: 37.808 dB, 8.07 mW, full-scale error 0.84 % (codes 1 to 62, trim 17); sh_linearity 0.0634, 0.0599 and 0.0487 uA at tt, ss and ff; sh_core DRC clean and LVS matched (SIGNOFF PASS on sh_core). Since commit ab405b4 the converter benches simulate that extraction with its parallel fingers merged and its shorted dummies dropped, 10 devices a core instead of 58 (design failure 32); its sign-off run read the same sine, staircase, calibration, ripple and sh_linearity figures.
   * - R17
     - On the extracted core without bypass the calibration went astray
       (staircase at tt: trim 22, codes 5 and 57 lost). The eight
       calibration currents stepped 0.45 uA at the stage-2 input against
       0.5 uA, leaving a gap, and the d1 = +1 stage-2 input read 0.53 mV
       (0.8 % of the jump) smaller on the drawn core.
     - high
     - (1) The drawn core screens each held memory gate from the diode
       gates: couplings gp to inp 2.136 to 0.363 fF, gn to inn 2.122 to
       0.341 fF, cross terms 0.323 and 0.408 to 0.031 and 0.011 fF (design
       failure 28). The hold_kick bench steps a stage's input by 64 uA right
       after its hold edge and prints the kick on the held value for the
       extracted core and the schematic side by side (``make hold_kick``);
       it compares the cause of the jump difference, not the stage-1 jump
       itself. (2) The calibration steps are one, two and four units of
       W=2 L=9.5, 0.314 to 0.330 uA at the stage-1 input over the corners
       and crossings, above the 0.26 uA that tiles a back-end code at the
       lowest trim (design failure 29; calibration note, section 4). (3) The
       calibration bench prints the eight d1 = 0 and eight d1 = +1 back-end
       codes of every bit and the band of trims that hold the sum at 128.
     - hold_kick at tt: gate kick -0.528/+0.522 mV before, -0.113/+0.111 mV
       after (ss -0.095/+0.095, ff -0.135/+0.132 mV); 0 on the schematic at
       tt and ss. Sign-off run: every forced point reads one of two neighbouring back-end codes, the converter's sums lie within 2 of 128 at every bit, and the replay's sum stays at 128 over trims 11 to 18 at tt, 18 to 23 at ss and 15 to 20 at ff (start-up calibration note, section 5). That band is 6 to 8 trims wide because a d1 = 0 and a d1 = +1 point cross their transitions at the same trim; at ff the search ended at the top of it and the staircase lost code 62. Open as to the band.
   * - R18
     - Staircase calibrating in its own run: 63 codes at ff (0227c61), top
       transitions 0.75 to 1.0 uA low; 63 codes again with the kit cells
       extracted (9545fbb).
     - high
     - Cause: copy cascode drains on the next stage's input (held gain
       1.0072 at ff). Upper copy cascodes hold them at the pin voltage; the
       replay follows the clocked converter (design failure 40).
     - Staircase transitions: 64 codes at every corner and at ff 125 C
       1.71 V, outer ones on place at ff (f168fee).
