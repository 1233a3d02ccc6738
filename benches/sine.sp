Converter on a 0.9375 MHz sine at 20 MS/s after start-up calibration
* ------------------------------------------------------------------------------
* sine.sp   calibration, then 64 conversions of a sine, and power
* ------------------------------------------------------------------------------
* Filled in by benches/sine.py with the corner's models and cells.
.include ${header}
.include ${netlist}
* kit cells for the buffers after the bridges
.include ${standard_cells}

* The search starts from trim_in at mid-scale, as at power-up.
.param tstart=600n trelease=810n skip=0 ti4=1 ti3=0 ti2=0 ti1=0 ti0=0
* Reset is released 700 ns after the supply ramp, once the bias has settled
* (design failure 27). cal_done is due 101 periods after the clock starts, and
* the sine starts in period 104, as the staircase does.
.param tsine={tstart+104*50n}
.param amplitude=30u
.include ${root}/benches/include_logic.sp

* ---- input: Norton sources, 1 Mohm || 0.5 pF on each pin ------------------------------
Iinp    0     inp   sin(0 {amplitude} 0.9375meg {tsine})
Iinn    0     inn   sin(0 {-amplitude} 0.9375meg {tsine})
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) i(Vvdd)
* 64 samples from period 9 on, each code read three periods after its sample
.tran 0.5n {tsine+68*50n}
.meas tran supply_a avg i(Vvdd) from={tsine} to={tsine+64*50n}
.meas tran power_mw param='-1000*supply_a*vdd'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sine.data v(clkl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
rusage all
* quit here, or batch mode runs the .tran line a second time without the logic
quit
.endc
.end
