Converter with the logic, one run of a command bench
* ------------------------------------------------------------------------------
* converter_run.sp   converter run filled in by rawcurrent.converter_run
* ------------------------------------------------------------------------------
* Used by the staircase bench's edge search, the ripple benches and the
* calibration runs with an input offset.
.include ${header}
.include ${netlist}
* kit cells for the buffers after the bridges; ngspice keeps the first copy of
* a cell that the line above already holds
.include ${standard_cells}

.param tstart=${tstart} trelease=${trelease} skip=${skip}
.param ti4=${ti4} ti3=${ti3} ti2=${ti2} ti1=${ti1} ti0=${ti0}
.include ${root}/benches/include_logic.sp

* ---- input: Norton sources, 1 Mohm || 0.5 pF on each pin ------------------------------
Iinp    0     inp   pwl(${input_positive})
Iinn    0     inn   pwl(${input_negative})
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

.save ${signals}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${supply}
tran 0.5n ${stop}
wrdata ${record} ${signals}
rusage all
* quit here, or batch mode runs the circuit a second time without the logic
quit
.endc
.end
