Stage-1 residue into stage 2, clocked, over trim and the forced calibration points
* ------------------------------------------------------------------------------
* residue_clocked.sp   stage-1 residue table, clocked as in the trim search
* ------------------------------------------------------------------------------
* Stage 1 samples, holds and steers its DAC from the clock generator's phases,
* and stage 2 tracks the held residue, as in the converter's forced
* conversions. Each trim is preceded by the last three conversions that the
* search makes at the trim it holds before trying it.
.include ${header}
.include ${netlist}
.include ${root}/benches/blocks/stage1_block.sp
.option klu method=gear
.option bypass=0

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
* bench reference source impedance
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- clock, 50 ohm and 1 ns edges -----------------------------------------------------
Vclk    clks  0     pulse(0 {vdd} ${clock_start} 1n 1n 24n 50n)
Rclk    clks  clk   50
Xclk    vdd 0 clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl      clkgen

* ---- digital settings, changed 1 ns after each clock edge -------------------------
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

* ---- input pins at rest, Norton sources with 1 Mohm || 0.5 pF --------------------------
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- stage 1, clocked ---------------------------------------------------------------------
Xcal    vdd 0 inp vbp cal_en k0 k1 k2                             cal_dac
X1      vdd 0 inp inn o1p o1n ph1 ph1b lat1 dac1 a b fen fhi t0 t1 t2 t3 t4
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage1_block

* ---- stage 2 input, clocked -----------------------------------------------------------
Vsensep o1p   i2p   0
Vsensen o1n   i2n   0
X2core  i2p i2n g2p g2n d2p d2n ph2 ph2b vcn 0                    sh_core
* the copies run into vdd, as in the flash, since stage 2's residue is not needed here
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out

.control
set num_threads=1
save v(ph2) i(Vsensep) i(Vsensen)
tran ${step} ${stop}
let residue_ua = 1e6 * (i(Vsensep) - i(Vsensen))
set wr_singlescale
set wr_vecnames
wrdata residue_clocked.data v(ph2) residue_ua
rusage all
quit
.endc
.end
