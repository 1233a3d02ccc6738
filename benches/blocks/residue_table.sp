Stage-1 residue into stage 2, settled, over trim, calibration step and forced digit
* ------------------------------------------------------------------------------
* residue_table.sp   stage-1 residue table and threshold jumps, settled
* ------------------------------------------------------------------------------
* Each setting is held for one dwell with no clock, the stage-1 S/H tracking and
* its DAC enabled, and read at the end of the dwell. A DC sweep would give the
* same values, but with the kit models in HSPICE compatibility every sweep point
* falls back to gmin stepping, which costs 0.25 s a point.
.include ${header}
.include ${netlist}
.include ${root}/benches/blocks/stage1_block.sp
.option klu method=gear
* No device bypass: with it the settled residue still drifted by 0.03 to
* 0.07 uA at the end of a dwell (design failure 26).
.option bypass=0

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
* bench reference source impedance
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- digital settings, driven by the bench -------------------------------------------
Vt0     t0    0     pwl(${t0})
Vt1     t1    0     pwl(${t1})
Vt2     t2    0     pwl(${t2})
Vt3     t3    0     pwl(${t3})
Vt4     t4    0     pwl(${t4})
Vcal    cal_en 0    pwl(${cal_en})
Vk0     k0    0     pwl(${k0})
Vk1     k1    0     pwl(${k1})
Vk2     k2    0     pwl(${k2})
Vfen    fen   0     pwl(${fen})
Vfhi    fhi   0     pwl(${fhi})
Va      a     0     pwl(${a})
Vb      b     0     pwl(${b})

* ---- input pins, Norton sources with 1 Mohm || 0.5 pF ---------------------------------
* v(level) is the differential current in uA
Vlevel  level 0     pwl(${level})
Ginp    0     inp   level 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    inn   0     level 0  0.5u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- stage 1, tracking with its DAC enabled -------------------------------------------
Vph1    ph1   0     pwl(0 0 100n {vdd})
Vph1b   ph1b  0     0
Vlat1   lat1  0     0
Ven     en    0     pwl(0 0 100n {vdd})
Xcal    vdd 0 inp vbp cal_en k0 k1 k2                             cal_dac
X1      vdd 0 inp inn o1p o1n ph1 ph1b lat1 en a b fen fhi t0 t1 t2 t3 t4
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage1_block

* ---- stage 2 input, tracking ----------------------------------------------------------
Vsensep o1p   i2p   0
Vsensen o1n   i2n   0
Vph2    ph2   0     pwl(0 0 100n {vdd})
Vph2b   ph2b  0     0
X2core  i2p i2n g2p g2n d2p d2n ph2 ph2b vcn 0                    sh_core
* the copies run into vdd, as in the flash, since stage 2's residue is not needed here
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out

.control
set num_threads=1
save i(Vsensep) i(Vsensen)
tran ${step} ${stop} 0 ${max_step}
let residue_ua = 1e6 * (i(Vsensep) - i(Vsensen))
set wr_singlescale
set wr_vecnames
wrdata residue_table.data residue_ua
rusage all
quit
.endc
.end
