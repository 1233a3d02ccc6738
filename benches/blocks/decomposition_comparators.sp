Mismatch decomposition: comparator thresholds of four stages and the flash, latch clocked
* ------------------------------------------------------------------------------
* decomposition_comparators.sp   each comparator's threshold against the held copy
* ------------------------------------------------------------------------------
* Each stage's S/H tracks throughout (phi high) with its two comparators on its
* memory gates, as in stage.spice; the latch line runs as in the converter, and
* each stage's level changes at the start of every period, 24.5 ns before the
* latch rises. The held copies run into vdd through sense sources, as the
* flash's do. Every instance draws its own mismatch; none of them is the
* converter's instance of the same name.
.include ${header}
.include ${netlist}
.option klu method=gear
.option bypass=0

* ---- one stage's S/H and comparators -----------------------------------------------------
* levp and levn: the current into each input in uA, through 1 Mohm || 0.5 pF
.subckt comparator_group vdd on levp levn lats a b vbn vbp vcp vcn
* each stage's own latch driver, as in the converter: one 50 ohm line shared by
* two stages took four times the Newton iterations a time point
Rlat    lats  lat   50
Ginp    0     inp   levp 0  1u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    0     inn   levn 0  1u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p
Xcore   inp inn gp gn dp dn on 0 vcn 0                            sh_core
Xout    vdd 0 inp inn dp dn sop son vbp vcp vcn                   sh_out
Vheldp  vdd   sop   0
Vheldn  vdd   son   0
Xcmpa   vdd 0 gp gn vcn vbn 0 lat a abar                          comparator
* inputs and outputs swapped: b is high above -16 uA
Xcmpb   vdd 0 gn gp vcn vbn 0 lat bbar b                          comparator
.ends comparator_group

* ---- supply ramp, reference and tracking ---------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias
Von     ons   0     pwl(0 0 100n {vdd})
Ron     ons   on    50

* ---- latch line with the 0.1 ns edges of the kit buffers that drive it, as model_stage.sp --
Vlat    lats  0     pulse(0 {vdd} 125.5n 0.1n 0.1n 22.9n 50n)

* ---- level sources, in uA a side -------------------------------------------------------------
Vl1p    l1p   0     pwl(${levels_1p})
Vl1n    l1n   0     pwl(${levels_1n})
Vl2p    l2p   0     pwl(${levels_2p})
Vl2n    l2n   0     pwl(${levels_2n})
Vl3p    l3p   0     pwl(${levels_3p})
Vl3n    l3n   0     pwl(${levels_3n})
Vl4p    l4p   0     pwl(${levels_4p})
Vl4n    l4n   0     pwl(${levels_4n})
Vl5p    l5p   0     pwl(${levels_5p})
Vl5n    l5n   0     pwl(${levels_5n})

* ---- stages 1 to 4 -------------------------------------------------------------------------------
X1      vdd on l1p l1n lats a1 b1 vbn vbp vcp vcn                  comparator_group
X2      vdd on l2p l2n lats a2 b2 vbn vbp vcp vcn                  comparator_group
X3      vdd on l3p l3n lats a3 b3 vbn vbp vcp vcn                  comparator_group
X4      vdd on l4p l4n lats a4 b4 vbn vbp vcp vcn                  comparator_group

* ---- flash, as flash.spice ------------------------------------------------------------------------
G5p     0     i5p   l5p 0  1u
R5p     i5p   0     1meg
C5p     i5p   0     0.5p
G5n     0     i5n   l5n 0  1u
R5n     i5n   0     1meg
C5n     i5n   0     0.5p
X5core  i5p i5n g5p g5n d5p d5n on 0 vcn 0                        sh_core
X5out   vdd 0 i5p i5n d5p d5n s5p s5n vbp vcp vcn                 sh_out
V5p     vdd   s5p   0
V5n     vdd   s5n   0
R5lat   lats  lat5  50
X5cmp3  vdd 0 g5p g5n vcn vbn vbn lat5 f3 f3bar                    comparator
X5cmp2  vdd 0 g5p g5n vcn 0 0 lat5 f2 f2bar                        comparator
X5cmp1  vdd 0 g5n g5p vcn vbn vbn lat5 f1bar f1                    comparator

.control
set num_threads=1
save ${saves}
tran 0.1n ${stop} 0 0.2n
${lets}
set wr_singlescale
set wr_vecnames
wrdata ${record} ${columns}
rusage all
quit
.endc
.end
