Stage transfer for the model: held current, digits and residue, one level a period
* ------------------------------------------------------------------------------
* model_stage.sp   one pipeline stage into the next stage's input, clocked
* ------------------------------------------------------------------------------
* Each level is tracked once, held, decided and read at the end of the DAC
* phase. Stage 1 gets its trim DAC, stages 2 to 4 their fixed gain block.
.include ${header}
.include ${netlist}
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
Ven     ens   0     pulse(0 {vdd} 128.5n 1n 1n 19.5n 50n)
Ren     ens   en    50

* ---- trim code and calibration current --------------------------------------------------------------------------
Vt0     t0    0     pwl(${t0})
Vt1     t1    0     pwl(${t1})
Vt2     t2    0     pwl(${t2})
Vt3     t3    0     pwl(${t3})
Vt4     t4    0     pwl(${t4})
Vcal    cal_en 0    pwl(${cal_en})
Vk0     k0    0     pwl(${k0})
Vk1     k1    0     pwl(${k1})
Vk2     k2    0     pwl(${k2})

* ---- input levels, Norton sources with 1 Mohm || 0.5 pF ------------------------------------
* v(level) is the differential current in uA
Vlevel  level 0     pwl(${levels})
Ginp    0     inp   level 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    inn   0     level 0  0.5u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- stage under test, the held copies sensed ahead of the residue cell --------------------
Xcore   inp inn gp gn dp dn phi phib vcn 0                        sh_core
Xout    vdd 0 inp inn dp dn sop son vbp vcp vcn                   sh_out
Vheldp  ip    sop   0
Vheldn  in    son   0
Xcmpa   vdd 0 gp gn vcn vbn 0 lat a abar                          comparator
Xcmpb   vdd 0 gn gp vcn vbn 0 lat bbar b                          comparator
Xres    vdd 0 ip in a b en 0 0 outp outn vbd vcpl vcnw            residue
${gain_block}

* ---- next stage's input, tracking while this stage holds -----------------------------------
Vresp   outp  i2p   0
Vresn   outn  i2n   0
X2core  i2p i2n g2p g2n d2p d2n phib phi vcn 0                    sh_core
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out

.control
set num_threads=1
save v(level) v(inp) v(inn) v(a) v(b) i(Vheldp) i(Vheldn) i(Vresp) i(Vresn)
tran 0.1n ${stop} 0 0.2n
let input_ua   = v(level) - (v(inp) - v(inn))
let held_ua    = 1e6 * (i(Vheldp) - i(Vheldn))
let residue_ua = 1e6 * (i(Vresp) - i(Vresn))
set wr_singlescale
set wr_vecnames
wrdata ${record} input_ua held_ua residue_ua v(a) v(b)
rusage all
quit
.endc
.end
