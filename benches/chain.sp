Pipeline chain: supply by block, settling, branch currents and headroom
* ------------------------------------------------------------------------------
* chain.sp   pipeline operating figures under a full-scale square
* ------------------------------------------------------------------------------
* The blocks are wired as in the converter top, each on its own supply source,
* so the average current of every source is that block's share.
.param trim=16 period=50n swing=60u
.param tb4={floor(trim/16)} tb3={floor(trim/8)-2*floor(trim/16)} tb2={floor(trim/4)-2*floor(trim/8)}
.param tb1={floor(trim/2)-2*floor(trim/4)} tb0={trim-2*floor(trim/2)}

* ---- supplies ----------------------------------------------------------------------
Vbias   vbias   0  pwl(0 0 100n {vdd})
Vclk    vclkgen 0  pwl(0 0 100n {vdd})
Vcal    vcal    0  pwl(0 0 100n {vdd})
Vs1     vs1     0  pwl(0 0 100n {vdd})
Vs2     vs2     0  pwl(0 0 100n {vdd})
Vs3     vs3     0  pwl(0 0 100n {vdd})
Vs4     vs4     0  pwl(0 0 100n {vdd})
Vflash  vflash  0  pwl(0 0 100n {vdd})
Vctl    vctl    0  pwl(0 0 100n {vdd})

* ---- reference, clock, controls ----------------------------------------------------
Iref    0     iref   pwl(0 0 100n 20u)
Rref    iref  0      100meg
Vclks   clks  0      pulse(0 {vdd} 200n 1n 1n {period/2-1n} {period})
Rclks   clks  clk    50

* trim code, calibration and forcing off, through kit buffers as from the logic
Vtb4    tb4   0  pwl(0 0 100n {tb4*vdd})
Vtb3    tb3   0  pwl(0 0 100n {tb3*vdd})
Vtb2    tb2   0  pwl(0 0 100n {tb2*vdd})
Vtb1    tb1   0  pwl(0 0 100n {tb1*vdd})
Vtb0    tb0   0  pwl(0 0 100n {tb0*vdd})
Xbt4    tb4   0 0 vctl vctl t4       sky130_fd_sc_hd__buf_2
Xbt3    tb3   0 0 vctl vctl t3       sky130_fd_sc_hd__buf_2
Xbt2    tb2   0 0 vctl vctl t2       sky130_fd_sc_hd__buf_2
Xbt1    tb1   0 0 vctl vctl t1       sky130_fd_sc_hd__buf_2
Xbt0    tb0   0 0 vctl vctl t0       sky130_fd_sc_hd__buf_2
Xbcal   0     0 0 vctl vctl cal_en   sky130_fd_sc_hd__buf_2
Xbfen   0     0 0 vctl vctl force_en sky130_fd_sc_hd__buf_2

* ---- input: full-scale square, a step every conversion -------------------------------
* Levels change at the rising clock edge, far from the ph1 sampling instant, and
* start after the bias has settled.
Iinp    0     inp   pulse({-swing/2} {swing/2} {200n+6*period} 1n 1n {period-1n} {2*period})
Iinn    0     inn   pulse({swing/2} {-swing/2} {200n+6*period} 1n 1n {period-1n} {2*period})
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- blocks ------------------------------------------------------------------------------
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/flash.spice
Xbias   vbias 0 iref vbn vbp vcp vcn vcpl vcnw vbd                     bias
Xclkg   vclkgen 0 clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl       clkgen
Xcal    vcal 0 inp vbp cal_en 0 0 0                                     cal_dac
X1      vs1 0 inp inn o1p o1n ph1 ph1b lat1 dac1 s1a s1b force_en 0 t0 t1 t2 t3 t4
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage1
* probes: stage-2 and flash input currents
Vp2     o1p   i2p   0
Vn2     o1n   i2n   0
Vpf     o4p   ifp   0
Vnf     o4n   ifn   0
X2      vs2 0 i2p i2n o2p o2n ph2 ph2b lat2 dac2 s2a s2b
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage
X3      vs3 0 o2p o2n o3p o3n ph1 ph1b lat1 dac1 s3a s3b
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage
X4      vs4 0 o3p o3n o4p o4n ph2 ph2b lat2 dac2 s4a s4b
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage
Xf      vflash 0 ifp ifn ph1 ph1b lat1 f1 f2 f3 vbn vbp vcp vcn         flash

* ---- digit loads: the logic's input bridges are high impedance -----------------------
Cs1a    s1a   0  2f
Cs1b    s1b   0  2f
Cs2a    s2a   0  2f
Cs2b    s2b   0  2f
Cs3a    s3a   0  2f
Cs3b    s3b   0  2f
Cs4a    s4a   0  2f
Cs4b    s4b   0  2f
Cf1     f1    0  2f
Cf2     f2    0  2f
Cf3     f3    0  2f

* ---- analysis ------------------------------------------------------------------------------
.option klu
.csparam period={period}
.csparam half={vdd/2}
.control
set num_threads=1
let tstop = 200n + 18*period
let window = 200n + 10*period
save i(Vbias) i(Vclk) i(Vcal) i(Vs1) i(Vs2) i(Vs3) i(Vs4) i(Vflash) i(Vp2) i(Vn2) i(Vpf) i(Vnf)
+    v(ph1) v(ph2) v(ifp) v(ifn) v(i2p) v(i2n) v(x1.ip) v(x1.in) v(vs1)
+    @m.x1.xout.xmsourcep.msky130_fd_pr__pfet_01v8[vds]    @m.x1.xout.xmsourcep.msky130_fd_pr__pfet_01v8[vdsat]
+    @m.x1.xout.xmcascp.msky130_fd_pr__pfet_01v8[vds]      @m.x1.xout.xmcascp.msky130_fd_pr__pfet_01v8[vdsat]
+    @m.x1.xout.xmcopyp.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.x1.xout.xmcopyp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+    @m.x1.xcore.xmmemoryp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xcore.xmmemoryp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+    @m.x1.xres.xmpop.msky130_fd_pr__pfet_01v8_lvt[vds]    @m.x1.xres.xmpop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+    @m.x1.xres.xmpocp.msky130_fd_pr__pfet_01v8_lvt[vds]   @m.x1.xres.xmpocp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+    @m.x1.xres.xmnsp.msky130_fd_pr__nfet_01v8[vds]        @m.x1.xres.xmnsp.msky130_fd_pr__nfet_01v8[vdsat]
+    @m.x1.xres.xmnscp.msky130_fd_pr__nfet_01v8[vds]       @m.x1.xres.xmnscp.msky130_fd_pr__nfet_01v8[vdsat]
+    @m.xf.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id] @m.xf.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.x2.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.25n $&tstop

* supply current by block
meas tran bias_avg    avg i(Vbias)  from=$&window to=$&tstop
meas tran clkgen_avg  avg i(Vclk)   from=$&window to=$&tstop
meas tran cal_dac_avg avg i(Vcal)   from=$&window to=$&tstop
meas tran stage1_avg  avg i(Vs1)    from=$&window to=$&tstop
meas tran stage2_avg  avg i(Vs2)    from=$&window to=$&tstop
meas tran stage3_avg  avg i(Vs3)    from=$&window to=$&tstop
meas tran stage4_avg  avg i(Vs4)    from=$&window to=$&tstop
meas tran flash_avg   avg i(Vflash) from=$&window to=$&tstop
let bias_current_ua    = -1e6 * bias_avg
let clkgen_current_ua  = -1e6 * clkgen_avg
let cal_dac_current_ua = -1e6 * cal_dac_avg
let stage1_current_ua  = -1e6 * stage1_avg
let stage2_current_ua  = -1e6 * stage2_avg
let stage3_current_ua  = -1e6 * stage3_avg
let stage4_current_ua  = -1e6 * stage4_avg
let flash_current_ua   = -1e6 * flash_avg
let total_current_ua   = bias_current_ua + clkgen_current_ua + cal_dac_current_ua + stage1_current_ua
+                        + stage2_current_ua + stage3_current_ua + stage4_current_ua + flash_current_ua
print bias_current_ua clkgen_current_ua cal_dac_current_ua stage1_current_ua
print stage2_current_ua stage3_current_ua stage4_current_ua flash_current_ua total_current_ua

* stage-1 residue into stage 2 as stage 2 samples it (ph2 falling), two
* conversions of each sign at the end of the record
let residue = 1e6 * (i(Vp2) - i(Vn2))
meas tran sample_a when v(ph2)=$&half fall=14
meas tran sample_b when v(ph2)=$&half fall=15
meas tran sample_c when v(ph2)=$&half fall=16
meas tran sample_d when v(ph2)=$&half fall=17
meas tran residue_a find residue at=$&sample_a
meas tran residue_b find residue at=$&sample_b
meas tran residue_c find residue at=$&sample_c
meas tran residue_d find residue at=$&sample_d
let residue_high_ua = (residue_a + residue_b + residue_c + residue_d + abs(residue_a - residue_b) + abs(residue_c - residue_d)) / 4
let residue_low_ua  = (residue_a + residue_b + residue_c + residue_d - abs(residue_a - residue_b) - abs(residue_c - residue_d)) / 4
print residue_high_ua residue_low_ua

* sampling instants: stage 1 and the flash sample as ph1 falls, stage 2 as ph2 falls
meas tran ph1_a when v(ph1)=$&half fall=14
meas tran ph1_b when v(ph1)=$&half fall=15
meas tran ph1_c when v(ph1)=$&half fall=16
meas tran ph1_d when v(ph1)=$&half fall=17

* branch currents in uA and headroom as |vds| - |vdsat| in V, stage 1 and its load
let flash_branch_ua      = 1e6 * @m.xf.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id]
let flash_branch_n_ua    = 1e6 * @m.xf.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
let stage2_branch_ua     = 1e6 * @m.x2.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id]
let stage2_branch_n_ua   = 1e6 * @m.x2.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
let ie_source_margin_v   = abs(@m.x1.xout.xmsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xout.xmsourcep.msky130_fd_pr__pfet_01v8[vdsat])
let ie_cascode_margin_v  = abs(@m.x1.xout.xmcascp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xout.xmcascp.msky130_fd_pr__pfet_01v8[vdsat])
let copy_margin_v        = abs(@m.x1.xout.xmcopyp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xout.xmcopyp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let memory_margin_v      = abs(@m.x1.xcore.xmmemoryp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xcore.xmmemoryp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let gain_output_margin_v = abs(@m.x1.xres.xmpop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xres.xmpop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gain_cascode_margin_v = abs(@m.x1.xres.xmpocp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xres.xmpocp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cm_sink_margin_v     = abs(@m.x1.xres.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xres.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
let cm_cascode_margin_v  = abs(@m.x1.xres.xmnscp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xres.xmnscp.msky130_fd_pr__nfet_01v8[vdsat])

* least value at the instants where the receiving stage samples, two of each sign
foreach quantity flash_branch_ua flash_branch_n_ua ie_source_margin_v ie_cascode_margin_v copy_margin_v memory_margin_v
  meas tran first  find $quantity at=$&ph1_a
  meas tran second find $quantity at=$&ph1_b
  meas tran third  find $quantity at=$&ph1_c
  meas tran fourth find $quantity at=$&ph1_d
  let lower = (first + second - abs(first - second)) / 2
  let upper = (third + fourth - abs(third - fourth)) / 2
  let least = (lower + upper - abs(lower - upper)) / 2
  echo $quantity = $&least
end
foreach quantity stage2_branch_ua stage2_branch_n_ua gain_output_margin_v gain_cascode_margin_v cm_sink_margin_v cm_cascode_margin_v
  meas tran first  find $quantity at=$&sample_a
  meas tran second find $quantity at=$&sample_b
  meas tran third  find $quantity at=$&sample_c
  meas tran fourth find $quantity at=$&sample_d
  let lower = (first + second - abs(first - second)) / 2
  let upper = (third + fourth - abs(third - fourth)) / 2
  let least = (lower + upper - abs(lower - upper)) / 2
  echo $quantity = $&least
end

* the flash diodes also cut off briefly while they hold, when stage 4 tracks a
* stage-3 residue whose DAC has not switched yet; print the least over the record
meas tran flash_hold_p min flash_branch_ua   from=$&window to=$&tstop
meas tran flash_hold_n min flash_branch_n_ua from=$&window to=$&tstop
rusage all
.endc
.end
