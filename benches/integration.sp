Converter on a short staircase across two thresholds, one integration setting
* ------------------------------------------------------------------------------
* integration.sp   short staircase at a chosen method and reltol
* ------------------------------------------------------------------------------
.param vdd=1.8
.param gear=1 tolerance=1e-3 bypass=1
.param tstart=200n trelease=310n skip=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=0
* cal_skip loads trim 16 on the first edge after reset and no search is run.
* The first level is sampled in period 22, when the rippled run of the ripple
* bench starts reading codes. Levels change 12.5 ns before each bench clock
* edge, as in the long staircase.
.param tstair={tstart+22*50n-12.5n}
* the code of the last level is read 25 ns into period 41
.csparam tstop={tstart+42*50n}
.csparam gear={gear}
.csparam tolerance={tolerance}
.csparam bypass={bypass}
.include include_logic.sp

* ---- input: rest at code 29, then codes 30 to 45 at 2c - 63 uA --------------------------
* Codes 31 and 32 part on the flash's middle comparator alone (0 uA), and codes
* 39 and 40 on stage 1's upper comparator (+16 uA).
Vstair  stair 0     pwl(
+     0n  -5      1n  -3     50n  -3     51n  -1    100n  -1    101n   1
+   150n   1    151n   3    200n   3    201n   5    250n   5    251n   7
+   300n   7    301n   9    350n   9    351n  11    400n  11    401n  13
+   450n  13    451n  15    500n  15    501n  17    550n  17    551n  19
+   600n  19    601n  21    650n  21    651n  23    700n  23    701n  25
+   750n  25    751n  27 ) td={tstair}

* ---- Norton sources, +i/2 into inp and -i/2 into inn, 1 Mohm || 0.5 pF on each pin ------
Ginp    0     inp   stair 0  0.5u
Ginn    inn   0     stair 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(stair)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integration setting, over the method and bypass of include_logic.sp and the reltol of the header
if $&gear = 1
  option method=gear
  echo integration: gear
else
  option method=trap
  echo integration: trapezoidal
end
option reltol=$&tolerance
echo reltol: $&tolerance
option bypass=$&bypass
echo bypass: $&bypass

tran 0.5n $&tstop
wrdata integration.data v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(t4) v(t3) v(t2) v(t1) v(t0) v(stair)
rusage all
* quit here, or batch mode runs the analysis a second time without the logic
quit
.endc
.end
