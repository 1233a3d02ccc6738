Flash thresholds for the model, one level a period
* ------------------------------------------------------------------------------
* model_flash.sp   the flash on a staircase of levels, clocked
* ------------------------------------------------------------------------------
.include ${header}
.include ${netlist}
.include ${root}/spice/flash.spice
.option klu method=gear
.option bypass=0

* ---- supply with its 50 mV step, and reference -----------------------------------------
Vvdd    vdd   0     pwl(${supply})
Iref    0     iref  pwl(0 0 100n 20u)
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- stage-1 phases, 50 ohm -------------------------------------------------------------
* The latch clock has the 0.1 ns edges of the kit buffers that drive it in the
* converter: with 1 ns edges the comparators misdecided at ff 125 C.
Vphi    phis  0     pulse(0 {vdd} 100.5n 1n 1n 22n 50n)
Rphi    phis  phi   50
Vphib   phibs 0     pulse({vdd} 0 100.5n 1n 1n 22n 50n)
Rphib   phibs phib  50
Vlat    lats  0     pulse(0 {vdd} 125.5n 0.1n 0.1n 22.9n 50n)
Rlat    lats  lat   50

* ---- input levels, Norton sources with 1 Mohm || 0.5 pF ------------------------------------
Vlevel  level 0     pwl(${levels})
Ginp    0     inp   level 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    inn   0     level 0  0.5u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

Xf      vdd 0 inp inn phi phib lat f1 f2 f3 vbn vbp vcp vcn       flash

.control
set num_threads=1
save v(level) v(inp) v(inn) v(f1) v(f2) v(f3)
tran 0.1n ${stop} 0 0.2n
let input_ua = v(level) - (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata ${record} input_ua v(f1) v(f2) v(f3)
rusage all
quit
.endc
.end
