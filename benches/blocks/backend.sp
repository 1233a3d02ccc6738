Back end from the stage-2 pins: stages 2 to 4 and the flash on a bench staircase
* ------------------------------------------------------------------------------
* backend.sp   stages 2 to 4 and the flash, driven at stage 2's pins
* ------------------------------------------------------------------------------
.include ${header}
.include ${netlist}
.include ${root}/spice/stage.spice
.include ${root}/spice/flash.spice

* Gear integration: with the trapezoidal rule 7 of 34 coarse levels at tt (seed 3)
* read up to 5 codes off, where gear reads a monotonic staircase
.option klu method=gear
* No device bypass: with it the back end's transitions moved by up to 0.3 uA
* and the replayed trim by one step (design failure 26).
.option bypass=0

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
* bench reference source impedance
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- clock, 50 ohm and 1 ns edges -----------------------------------------------------
* The clock starts once vbd, which charges every DAC unit gate from the
* reference, has settled to a few uV (time constant about 60 ns at tt).
Vclk    clks  0     pulse(0 {vdd} ${clock_start} 1n 1n 24n 50n)
Rclk    clks  clk   50
Xclk    vdd 0 clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl      clkgen

* ---- input staircase, Norton sources with 1 Mohm || 0.5 pF ---------------------------
* v(level) is the differential current in uA
Vlevel  level 0     pwl(${levels})
Ginp    0     o1p   level 0  0.5u
Rinp    o1p   0     1meg
Cinp    o1p   0     0.5p
Ginn    o1n   0     level 0  0.5u
Rinn    o1n   0     1meg
Cinn    o1n   0     0.5p

* ---- back end ----------------------------------------------------------------------
X2      vdd 0 o1p o1n o2p o2n ph2 ph2b lat2 dac2 s2a s2b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
X3      vdd 0 o2p o2n o3p o3n ph1 ph1b lat1 dac1 s3a s3b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
X4      vdd 0 o3p o3n o4p o4n ph2 ph2b lat2 dac2 s4a s4b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
Xf      vdd 0 o4p o4n ph1 ph1b lat1 f1 f2 f3 vbn vbp vcp vcn      flash

.control
set num_threads=1
save v(clkl) v(ph2) v(level) v(o1p) v(o1n) v(s2a) v(s2b) v(s3a) v(s3b) v(s4a) v(s4b) v(f1) v(f2) v(f3)
tran ${step} ${stop}
* The input current is the source less its resistors, read while it is static:
* a sensed branch current rings by 0.1 uA with the trapezoidal rule
let input_ua = v(level) - (v(o1p) - v(o1n))
set wr_singlescale
set wr_vecnames
wrdata ${record} v(clkl) v(ph2) input_ua v(s2a) v(s2b) v(s3a) v(s3b) v(s4a) v(s4b) v(f1) v(f2) v(f3)
rusage all
quit
.endc
.end
