Supply step into the tracked currents of a stage, for the model's supply time constant
* ------------------------------------------------------------------------------
* model_supply.sp   S/H tracking a fixed level while the supply steps by 50 mV
* ------------------------------------------------------------------------------
.include ${header}
.include ${netlist}
.option klu method=gear
.option bypass=0

* ---- supply ramp, then the step ---------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd} ${step_time} {vdd} ${step_end} {vdd+0.05})
Iref    0     iref  pwl(0 0 100n 20u)
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- tracking, latches in reset -----------------------------------------------------------
* steady from the start: with the memory gates floating at the first point
* the operating point is singular
Vphi    phi   0     {vdd+0.05}
Vphib   phib  0     0
Vlat    lat   0     0

* ---- input level, Norton sources with 1 Mohm || 0.5 pF -----------------------------------
Iinp    0     inp   pwl(0 0 100n ${level_half})
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Iinn    0     inn   pwl(0 0 100n -${level_half})
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- S/H with its comparators, the copies into the supply ---------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn 0                        sh_core
Xout    vdd 0 inp inn dp dn sop son vbp vcp vcn                   sh_out
Rheldp  vdd   sop   1k
Rheldn  vdd   son   1k
Xcmpa   vdd 0 gp gn vcn vbn 0 lat a abar                          comparator
Xcmpb   vdd 0 gn gp vcn vbn 0 lat bbar b                          comparator

.control
set num_threads=1
save v(vdd) v(sop) v(son)
tran 0.1n ${stop} 0 0.5n
let held_p_ua = 1e3 * (v(vdd) - v(sop))
let held_ua   = 1e3 * (v(son) - v(sop))
set wr_singlescale
set wr_vecnames
wrdata ${record} held_p_ua held_ua
rusage all
quit
.endc
.end
