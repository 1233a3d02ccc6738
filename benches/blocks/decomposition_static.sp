Mismatch decomposition: held copies and residues of four stages and the flash, digits forced
* ------------------------------------------------------------------------------
* decomposition_static.sp   copy gains, offsets, residue gains and DAC units
* ------------------------------------------------------------------------------
* Each stage is built from its cells as in stage.spice and tracks throughout
* (phi high), so its memory devices copy its I-V diodes as they do at the end
* of tracking. Its digits come from the bench, one setting a level, and its
* residue runs into the next stage's input, tracking too. Every instance draws
* its own mismatch, so the four stages and the flash are five independent draws
* of one seed; none of them is the converter's instance of the same name.
* Stage 1 has its trim DAC at code 16.
.include ${header}
.include ${netlist}
.option klu method=gear
.option bypass=0

* ---- one stage, its inputs and its next stage's input ------------------------------------
* levp and levn: the current into each input in uA, through 1 Mohm || 0.5 pF
.subckt static_group vdd on levp levn a b ip in outp outn vbp vcp vcn vcpl vcnw vbd
Ginp    0     inp   levp 0  1u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    0     inn   levn 0  1u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p
Xcore   inp inn gp gn dp dn on 0 vcn 0                            sh_core
Xout    vdd 0 inp inn dp dn sop son vbp vcp vcn                   sh_out
Vheldp  ip    sop   0
Vheldn  in    son   0
Xres    vdd 0 ip in a b on 0 0 outp outn vbd vcpl vcnw            residue
Vresp   outp  i2p   0
Vresn   outn  i2n   0
X2core  i2p i2n g2p g2n d2p d2n on 0 vcn 0                        sh_core
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out
.ends static_group

* ---- supply ramp, reference, tracking and enable -----------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias
Von     ons   0     pwl(0 0 100n {vdd})
Ron     ons   on    50

* ---- digits, the same on every stage, and trim code 16 on stage 1 ------------------------
Va      as    0     pwl(${digit_a})
Ra      as    a     50
Vb      bs    0     pwl(${digit_b})
Rb      bs    b     50
Vt4     t4    0     pwl(0 0 100n {vdd})

* ---- level sources, in uA a side -------------------------------------------------------------
Vl1p    l1p   0     pwl(${levels_p})
Vl1n    l1n   0     pwl(${levels_n})

* ---- stages 1 to 4 -------------------------------------------------------------------------------
X1      vdd on l1p l1n a b ip1 in1 o1p o1n vbp vcp vcn vcpl vcnw vbd  static_group
Xtrim1  vdd 0 ip1 in1 vcpl o1p o1n 0 0 0 0 t4                     trim_dac
X2      vdd on l1p l1n a b ip2 in2 o2p o2n vbp vcp vcn vcpl vcnw vbd  static_group
Xgain2  vdd 0 ip2 in2 vcpl o2p o2n                                trim_fixed
X3      vdd on l1p l1n a b ip3 in3 o3p o3n vbp vcp vcn vcpl vcnw vbd  static_group
Xgain3  vdd 0 ip3 in3 vcpl o3p o3n                                trim_fixed
X4      vdd on l1p l1n a b ip4 in4 o4p o4n vbp vcp vcn vcpl vcnw vbd  static_group
Xgain4  vdd 0 ip4 in4 vcpl o4p o4n                                trim_fixed

* ---- flash input, its held copies sensed into vdd as in flash.spice ---------------------------
G5p     0     i5p   l1p 0  1u
R5p     i5p   0     1meg
C5p     i5p   0     0.5p
G5n     0     i5n   l1n 0  1u
R5n     i5n   0     1meg
C5n     i5n   0     0.5p
X5core  i5p i5n g5p g5n d5p d5n on 0 vcn 0                        sh_core
X5out   vdd 0 i5p i5n d5p d5n s5p s5n vbp vcp vcn                 sh_out
V5p     vdd   s5p   0
V5n     vdd   s5n   0

.control
set num_threads=1
save ${saves}
tran 0.1n ${stop} 0 1n
${lets}
set wr_singlescale
set wr_vecnames
wrdata ${record} ${columns}
rusage all
quit
.endc
.end
