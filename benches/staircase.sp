Converter on a 64-step staircase at the code centres with the calibrated trim loaded
* ------------------------------------------------------------------------------
* staircase.sp   one conversion at each code centre, calibrated trim
* ------------------------------------------------------------------------------
* Filled in by benches/staircase.py with the corner's models and cells and the
* trim that the start-up calibration run settled to at this corner.
.include ${header}
.include ${netlist}
* kit cells for the buffers after the bridges
.include ${standard_cells}

.param tstart=600n trelease=810n skip=1 ti4=${ti4} ti3=${ti3} ti2=${ti2} ti1=${ti1} ti0=${ti0}
* Reset is released 700 ns after the supply ramp, once the bias has settled
* (design failure 27), and trim_in is loaded with it. The first level is
* sampled in period 8, about four periods after release, as in the ripple
* bench. Levels change 12.5 ns before each bench clock edge, midway through the
* stage-1 hold, so every level has settled when stage 1 samples it 37.5 ns later.
.param tstair={tstart+8*50n-12.5n}
* the code of the last level is read 25 ns into period 74
.csparam tstop={tstart+76*50n}
.include ${root}/benches/include_logic.sp

* ---- input: differential staircase in uA, code c at 2c - 63 ------------------------------
Vstair  stair 0     pwl(
+     0n   0      1n -63     50n -63     51n -61    100n -61    101n -59
+   150n -59    151n -57    200n -57    201n -55    250n -55    251n -53
+   300n -53    301n -51    350n -51    351n -49    400n -49    401n -47
+   450n -47    451n -45    500n -45    501n -43    550n -43    551n -41
+   600n -41    601n -39    650n -39    651n -37    700n -37    701n -35
+   750n -35    751n -33    800n -33    801n -31    850n -31    851n -29
+   900n -29    901n -27    950n -27    951n -25   1000n -25   1001n -23
+  1050n -23   1051n -21   1100n -21   1101n -19   1150n -19   1151n -17
+  1200n -17   1201n -15   1250n -15   1251n -13   1300n -13   1301n -11
+  1350n -11   1351n  -9   1400n  -9   1401n  -7   1450n  -7   1451n  -5
+  1500n  -5   1501n  -3   1550n  -3   1551n  -1   1600n  -1   1601n   1
+  1650n   1   1651n   3   1700n   3   1701n   5   1750n   5   1751n   7
+  1800n   7   1801n   9   1850n   9   1851n  11   1900n  11   1901n  13
+  1950n  13   1951n  15   2000n  15   2001n  17   2050n  17   2051n  19
+  2100n  19   2101n  21   2150n  21   2151n  23   2200n  23   2201n  25
+  2250n  25   2251n  27   2300n  27   2301n  29   2350n  29   2351n  31
+  2400n  31   2401n  33   2450n  33   2451n  35   2500n  35   2501n  37
+  2550n  37   2551n  39   2600n  39   2601n  41   2650n  41   2651n  43
+  2700n  43   2701n  45   2750n  45   2751n  47   2800n  47   2801n  49
+  2850n  49   2851n  51   2900n  51   2901n  53   2950n  53   2951n  55
+  3000n  55   3001n  57   3050n  57   3051n  59   3100n  59   3101n  61
+  3150n  61   3151n  63 ) td={tstair}

* ---- Norton sources, +i/2 into inp and -i/2 into inn, 1 Mohm || 0.5 pF on each pin ------
Ginp    0     inp   stair 0  0.5u
Ginn    inn   0     stair 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(stair)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n $$&tstop
wrdata staircase.data v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(stair)
rusage all
* quit here, or batch mode runs the analysis a second time without the logic
quit
.endc
.end
