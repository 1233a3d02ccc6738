sh_linearity: stage-1 sample-and-hold output against its input
* ----------------------------------------------------------------------------
* sh_linearity.sp
* Held output of the stage-1 S/H over 33 levels
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage-1 leaves beside the core
* The core comes from the configuration, extracted from its layout. Where a
* configuration lists these leaves as cells too, its own copies are used.
.include ../spice/bias.spice
.include ../spice/sh_out.spice
.include ../spice/comparator.spice
.include ../spice/residue.spice
.include ../spice/trim_dac.spice
.include ../spice/gate_inv.spice
.include ../spice/gate_nand2.spice
.include ../spice/gate_nand3.spice

* ---------------------------------------------------------------- supply
Vsupply    vdd   0      PWL(0 0 100n {vdd})

* ---------------------------------------------------------------- bias
* 20 uA reference as a Norton source
Iref       0     iref   pwl(0 0 100n 20u)
Rref       iref  0      100Meg
Xbias      vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd          bias

* ---------------------------------------------------------------- clocks
* phi high 1.5 to 23.5 ns of each period, phib its complement
Vphi       phis  0      PULSE(0 {vdd} 100.5n 1n 1n 22n 50n)
Rphi       phis  phi    50
Vphib      phibs 0      PULSE({vdd} 0 100.5n 1n 1n 22n 50n)
Rphib      phibs phib   50

* ---------------------------------------------------------------- input staircase
* The first level waits 300 ns for the bias lines to settle after the supply ramp.
* v(stair) is the differential input in uA. Each level holds from 30 ns into
* one period to 30 ns into the next, so the S/H tracks it once and the input
* moves again while that sample is held.
Vstair     stair 0      PWL(
+ 0n -64      480n -64    481n -60    530n -60    531n -56    580n -56
+ 581n -52    630n -52    631n -48    680n -48    681n -44    730n -44
+ 731n -40    780n -40    781n -36    830n -36    831n -32    880n -32
+ 881n -28    930n -28    931n -24    980n -24    981n -20    1030n -20
+ 1031n -16    1080n -16    1081n -12    1130n -12    1131n -8     1180n -8
+ 1181n -4     1230n -4     1231n 0      1280n 0      1281n 4      1330n 4
+ 1331n 8     1380n 8     1381n 12    1430n 12    1431n 16    1480n 16
+ 1481n 20    1530n 20    1531n 24    1580n 24    1581n 28    1630n 28
+ 1631n 32    1680n 32    1681n 36    1730n 36    1731n 40    1780n 40
+ 1781n 44    1830n 44    1831n 48    1880n 48    1881n 52    1930n 52
+ 1931n 56    1980n 56    1981n 60    2030n 60    2031n 64 )

* Norton sources, +i/2 into inp and -i/2 into inn
Ginp       0     inp    stair 0     0.5u
Rinp       inp   0      1Meg
Cinp       inp   0      0.5p
Ginn       inn   0      stair 0     0.5u
Rinn       inn   0      1Meg
Cinn       inn   0      0.5p

* ---------------------------------------------------------------- stage-1 controls
* Latch and DAC clocks at the stage-1 instants: latch 25.5 ns into the period,
* DAC 28.5 ns, both low again before the next track phase.
Vlat       lats  0      PULSE(0 {vdd} 125.5n 1n 1n 22n 50n)
Rlat       lats  lat    50
Ven        ens   0      PULSE(0 {vdd} 128.5n 1n 1n 19.5n 50n)
Ren        ens   en     50

* trim code 16, forcing off
Vt4        t4    0      PWL(0 0 100n {vdd})
Vt3        t3    0      0
Vt2        t2    0      0
Vt1        t1    0      0
Vt0        t0    0      0

* ---------------------------------------------------------------- device under test
Xcore      inp inn gp gn dp dn phi phib vcn 0                sh_core

* ---------------------------------------------------------------- stage-1 load, wired as in stage 1
* The S/H output current is sensed between the output cascodes and the residue inputs.
Xout       vdd 0 inp inn dp dn sop son vbp vcp vcn          sh_out
Vsensep    ip    sop    0
Vsensen    in    son    0
Xcmpa      vdd 0 gp gn vcn vbn 0 lat a abar                  comparator
Xcmpb      vdd 0 gn gp vcn vbn 0 lat bbar b                  comparator
Xres       vdd 0 ip in a b en 0 0 o1p o1n vbd vcpl vcnw     residue
Xtrim      vdd 0 ip in vcpl o1p o1n t0 t1 t2 t3 t4          trim_dac

* ---------------------------------------------------------------- stage-2 input
* stage 2 tracks while stage 1 holds; its copies run into vdd
X2core     o1p o1n g2p g2n d2p d2n phib phi vcn 0            sh_core
X2out      vdd 0 o1p o1n d2p d2n vdd vdd vbp vcp vcn        sh_out

* ---------------------------------------------------------------- analysis
.option reltol=1e-4

.control
set num_threads=1
save v(stair) i(Vsensep) i(Vsensen)
tran 0.1n 2100n 0 0.2n
let input_ua  = v(stair)
let output_ua = 1e6 * (i(Vsensep) - i(Vsensen))
set wr_singlescale
set wr_vecnames
wrdata sh_linearity.data input_ua output_ua
rusage all
quit
.endc

.end
