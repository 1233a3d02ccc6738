Converter start-up calibration with the input at rest
* ------------------------------------------------------------------------------
* calibration.sp   trim search with the logic in the loop
* ------------------------------------------------------------------------------
.param vdd=1.8
.param tstart=200n trelease=310n skip=0 ti4=1 ti3=0 ti2=0 ti1=0 ti0=0
* cal_done is due 99 periods after the clock starts, so stop 6 periods later
.csparam tstop={tstart+105*50n}
.include include_logic.sp

* ---- input at rest: Norton impedances only, 1 Mohm || 0.5 pF on each pin ----------------
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save v(clkl) v(rst_n) v(done) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(s1a) v(s1b) v(t4) v(t3) v(t2) v(t1) v(t0) v(force_en) v(force_hi) v(k2) v(k1) v(k0)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&tstop
wrdata calibration.data v(clkl) v(rst_n) v(done) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(s1a) v(s1b) v(t4) v(t3) v(t2) v(t1) v(t0) v(force_en) v(force_hi) v(k2) v(k1) v(k0)
rusage all
* quit here, or batch mode runs the analysis a second time without the logic
quit
.endc
.end
