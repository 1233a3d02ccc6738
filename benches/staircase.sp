Converter after start-up calibration: code centres, then transitions near both ends
* ------------------------------------------------------------------------------
* staircase.sp   calibration, code centres, then transitions near both ends
* ------------------------------------------------------------------------------
* Filled in by benches/staircase.py with the corner's models and cells and the
* levels.
.include ${header}
.include ${netlist}
* kit cells for the buffers after the bridges
.include ${standard_cells}

* The search starts from trim_in at mid-scale, as at power-up.
.param tstart=600n trelease=810n skip=0 ti4=1 ti3=0 ti2=0 ti1=0 ti0=0
* Reset is released 700 ns after the supply ramp, once the bias has settled
* (design failure 27), and 4 periods after the clock starts. cal_done is due
* 101 periods after the clock starts, and the first level is sampled in
* period 104. Levels change 12.5 ns before each bench clock edge, midway
* through the stage-1 hold, so every level has settled when stage 1 samples it
* 37.5 ns later.
.param tstair={tstart+104*50n-12.5n}
.csparam tstop=${stop}
.include ${root}/benches/include_logic.sp

* ---- input: the 64 code centres, then the fine staircases near both ends, in uA ----------
Vstair  stair 0     pwl(
+ ${levels} ) td={tstair}

* ---- Norton sources, +i/2 into inp and -i/2 into inn, 1 Mohm || 0.5 pF on each pin ------
Ginp    0     inp   stair 0  0.5u
Ginn    inn   0     stair 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(stair) v(rst_n) v(force_en) v(force_hi) v(k2) v(k1) v(k0) v(s1a) v(s1b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n $$&tstop
wrdata staircase.data v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(stair) v(rst_n) v(force_en) v(force_hi) v(k2) v(k1) v(k0) v(s1a) v(s1b)
rusage all
* quit here, or batch mode runs the analysis a second time without the logic
quit
.endc
.end
