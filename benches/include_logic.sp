* ------------------------------------------------------------------------------
* include_logic.sp   converter, logic co-simulation and bench sources
* ------------------------------------------------------------------------------
* Shared by the converter benches. Each bench sets tstart (clock start),
* trelease (reset release), skip (cal_skip level) and the trim_in code bits.

* XSPICE tightens trtol to 1 for its A devices, which doubles the run time of the
* converter; the bridges' own delays are set explicitly, so the default is kept.
.option xtrtol=7
* Gear integration: with the trapezoidal rule the latches misdecide at random.
* The back end read up to 5 codes off at 7 of 34 levels at tt, and a quiet
* staircase of the converter at ss -40 C read 47 for 32, where gear reads
* clean staircases (design failure 19).
.option klu method=gear
* No device bypass: it moved the calibrated trim by two steps and lost a code
* at ff 125 C 1.89 V (design failure 26), so every converter bench computes
* each device at every timepoint.
.option bypass=0

* ---- supply ramp and reference ------------------------------------------------------
Vvdd    vdd   0     pwl(0 0 100n {vdd})
Vvdig   vdig  0     pwl(0 0 100n {vdd})
Iref    0     iref  pwl(0 0 100n 20u)
* bench reference source impedance
Rref    iref  0     100meg

* ---- clock, 50 ohm and 1 ns edges -----------------------------------------------------
Vclk    clks  0     pulse(0 {vdd} {tstart} 1n 1n 24n 50n)
Rclk    clks  clk   50

* ---- converter ---------------------------------------------------------------------------
.include ../spice/adc.spice
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/flash.spice
Xadc    vdd 0 inp inn iref clk t0 t1 t2 t3 t4 cal_en k0 k1 k2 force_en force_hi
+       s1a s1b s2a s2b s3a s3b s4a s4b f1 f2 f3 clkl  adc

* ---- logic -------------------------------------------------------------------------------
Vrst    rst_n    0  pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
Vskip   cal_skip 0  {skip*vdd}
Vti4    ti4      0  {ti4*vdd}
Vti3    ti3      0  {ti3*vdd}
Vti2    ti2      0  {ti2*vdd}
Vti1    ti1      0  {ti1*vdd}
Vti0    ti0      0  {ti0*vdd}

* The input bridge has no unknown band: Icarus would count 0-x and x-1 as two edges.
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_digital.vvp"] delay=10p

Ain     [clkl rst_n cal_skip ti4 ti3 ti2 ti1 ti0 s1a s1b s2a s2b s3a s3b s4a s4b f1 f2 f3]
+       [d_clk d_rst d_skip d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_s1a d_s1b d_s2a d_s2b d_s3a d_s3b
+        d_s4a d_s4b d_f1 d_f2 d_f3] bridge_in
Alogic  [d_clk d_rst d_skip d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_s1a d_s1b d_s2a d_s2b d_s3a d_s3b
+        d_s4a d_s4b d_f1 d_f2 d_f3]
+       [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_k2 d_k1 d_k0
+        d_fen d_fhi d_done] logic_core
Aout    [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_k2 d_k1 d_k0
+        d_fen d_fhi d_done]
+       [code5 code4 code3 code2 code1 code0 valid b_t4 b_t3 b_t2 b_t1 b_t0 b_cal b_k2 b_k1 b_k0
+        b_fen b_fhi done] bridge_out

* ---- kit buffers into the converter ------------------------------------------------------
Xbt4    b_t4   0 0 vdig vdig t4       sky130_fd_sc_hd__buf_2
Xbt3    b_t3   0 0 vdig vdig t3       sky130_fd_sc_hd__buf_2
Xbt2    b_t2   0 0 vdig vdig t2       sky130_fd_sc_hd__buf_2
Xbt1    b_t1   0 0 vdig vdig t1       sky130_fd_sc_hd__buf_2
Xbt0    b_t0   0 0 vdig vdig t0       sky130_fd_sc_hd__buf_2
Xbcal   b_cal  0 0 vdig vdig cal_en   sky130_fd_sc_hd__buf_2
Xbk2    b_k2   0 0 vdig vdig k2       sky130_fd_sc_hd__buf_2
Xbk1    b_k1   0 0 vdig vdig k1       sky130_fd_sc_hd__buf_2
Xbk0    b_k0   0 0 vdig vdig k0       sky130_fd_sc_hd__buf_2
Xbfen   b_fen  0 0 vdig vdig force_en sky130_fd_sc_hd__buf_2
Xbfhi   b_fhi  0 0 vdig vdig force_hi sky130_fd_sc_hd__buf_2
