Stage-1 copy gain, residue gain and DAC jump into stage 2, tracking
* ------------------------------------------------------------------------------
* stage1_gain.sp   stage-1 gains and input-referred DAC jump
* ------------------------------------------------------------------------------
.param trim=16
.param tb4={floor(trim/16)} tb3={floor(trim/8)-2*floor(trim/16)} tb2={floor(trim/4)-2*floor(trim/8)}
.param tb1={floor(trim/2)-2*floor(trim/4)} tb0={trim-2*floor(trim/2)}
.option klu method=gear

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- trim code and digits ------------------------------------------------------------
Vt0     t0    0     pwl(0 0 100n {tb0*vdd})
Vt1     t1    0     pwl(0 0 100n {tb1*vdd})
Vt2     t2    0     pwl(0 0 100n {tb2*vdd})
Vt3     t3    0     pwl(0 0 100n {tb3*vdd})
Vt4     t4    0     pwl(0 0 100n {tb4*vdd})
Vfen    fen   0     0
Vfhi    fhi   0     0
Ven     en    0     pwl(0 0 100n {vdd})
* d1 = 0 until 800 ns, +1 until 1100 ns, then -1
Va      a     0     pwl(0 0 800n 0 801n {vdd} 1100n {vdd} 1101n 0)
Vb      b     0     pwl(0 0 100n {vdd} 1100n {vdd} 1101n 0)

* ---- input: -8 uA, +8 uA, then 0 -----------------------------------------------------
Vlevel  level 0     pwl(0 -8 500n -8 501n 8 800n 8 801n 0)
Ginp    0     inp   level 0  0.5u
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Ginn    inn   0     level 0  0.5u
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- stage 1, tracking, with the S/H output sensed -------------------------------------
Vph1    ph1   0     pwl(0 0 100n {vdd})
Vph1b   ph1b  0     0
Vlat1   lat1  0     0
Xcal    vdd 0 inp vbp 0 0 0 0                                     cal_dac
Xcore   inp inn gp gn dp dn ph1 ph1b vcn 0                        sh_core
Xout    vdd 0 inp inn dp dn shp shn vbp vcp vcn                   sh_out
Vship   shp   ip    0
Vshin   shn   in    0
Xcmpa   vdd 0 gp gn vcn vbn 0 lat1 qa qab                         comparator
Xcmpb   vdd 0 gn gp vcn vbn 0 lat1 qbb qb                         comparator
Xres    vdd 0 ip in a b en fen fhi o1p o1n vbd vcpl vcnw          residue
Xtrim   vdd 0 ip in vcpl o1p o1n t0 t1 t2 t3 t4                   trim_dac

* ---- stage 2 input, tracking ------------------------------------------------------------
Vsensep o1p   i2p   0
Vsensen o1n   i2n   0
X2core  i2p i2n g2p g2n d2p d2n vdd 0 vcn 0                       sh_core
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out

.control
set num_threads=1
save i(Vsensep) i(Vsensen) i(Vship) i(Vshin)
tran 1n 1400n

let residue = 1e6 * (i(Vsensep) - i(Vsensen))
let held = 1e6 * (i(Vship) - i(Vshin))
meas tran residue_low   find residue at=490n
meas tran residue_high  find residue at=790n
meas tran held_low      find held at=490n
meas tran held_high     find held at=790n
meas tran residue_plus  find residue at=1090n
meas tran residue_minus find residue at=1390n

* The S/H output flows out of sh_out into the residue cell, so its sign is turned.
let sh_gain = -(held_high - held_low) / 16
let residue_gain = (residue_high - residue_low) / (held_low - held_high)
let jump_input_ua = (residue_minus - residue_plus) / 2 / ((residue_high - residue_low) / 16)
let full_scale_error_pct = 100 * (32 / jump_input_ua - 1)
echo "sh_gain = $&sh_gain"
echo "residue_gain = $&residue_gain"
echo "jump_input_ua = $&jump_input_ua"
echo "full_scale_error_pct = $&full_scale_error_pct"
quit
.endc
.end
