Logic co-simulation smoke test through kit buffers
* ============================================================================
* cosim_smoke.sp: adc_digital in d_cosim, kit buffers on every output
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 100n {vdd})
vvss vss 0 0

* ----------------------------------------------------------------------------
* Clock and static controls
* ----------------------------------------------------------------------------

* Bench clock, buffered by a kit cell as the logic clock is
vclk  clk_source 0 pulse(0 {vdd} 200n 1n 1n 24n 50n)
rclk  clk_source clk 50
xclkl clk vss vss vdd vdd clkl sky130_fd_sc_hd__buf_2

vrst  rst_n    0 pwl(0 0 310n 0 311n {vdd})
vskip cal_skip 0 0
vtrim trim_in  0 0

* ----------------------------------------------------------------------------
* Comparator outputs
* ----------------------------------------------------------------------------

* Stages 2 and 3 alternate with the clock, stage 2 after rising edges and
* stage 3 after falling edges. Conversions on even cycles read back-end code
* 28 and odd ones 4. Bits 4, 2 and 0 start on even cycles, sum to +192 and
* are cleared. Bits 3 and 1 start on odd cycles, sum to -192 and are kept,
* so the trim settles at 01010.
vs1a s1a 0 0
vs1b s1b 0 {vdd}
vs2  s2  0 pulse(0 {vdd} 450n 1n 1n 49n 100n)
vs3  s3  0 pulse(0 {vdd} 475n 1n 1n 49n 100n)
vs4a s4a 0 0
vs4b s4b 0 {vdd}
vf1  f1  0 {vdd}
vf2  f2  0 {vdd}
vf3  f3  0 0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* The input bridge has no unknown band: Icarus takes 0-x and x-1 as two
* rising edges, so a band would clock every register twice per edge.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="ivlng" sim_args=["build/cosim/adc_digital.vvp"] delay=10p

ain [clkl rst_n cal_skip trim_in trim_in trim_in trim_in trim_in
+    s1a s1b s2 s2 s3 s3 s4a s4b f1 f2 f3]
+   [d_clk d_rst_n d_cal_skip d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0
+    d_s1a d_s1b d_s2a d_s2b d_s3a d_s3b d_s4a d_s4b d_f1 d_f2 d_f3] bridge_in

alogic [d_clk d_rst_n d_cal_skip d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0
+       d_s1a d_s1b d_s2a d_s2b d_s3a d_s3b d_s4a d_s4b d_f1 d_f2 d_f3]
+      [d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0 d_code_valid
+       d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_cal_en d_cal_k_2 d_cal_k_1 d_cal_k_0
+       d_force_en d_force_hi d_cal_done] logic_core

aout [d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0 d_code_valid
+     d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_cal_en d_cal_k_2 d_cal_k_1 d_cal_k_0
+     d_force_en d_force_hi d_cal_done]
+    [b_code_5 b_code_4 b_code_3 b_code_2 b_code_1 b_code_0 b_code_valid
+     b_trim_4 b_trim_3 b_trim_2 b_trim_1 b_trim_0 b_cal_en b_cal_k_2 b_cal_k_1 b_cal_k_0
+     b_force_en b_force_hi b_cal_done] bridge_out

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

xcode5     b_code_5     vss vss vdd vdd code_5     sky130_fd_sc_hd__buf_2
xcode4     b_code_4     vss vss vdd vdd code_4     sky130_fd_sc_hd__buf_2
xcode3     b_code_3     vss vss vdd vdd code_3     sky130_fd_sc_hd__buf_2
xcode2     b_code_2     vss vss vdd vdd code_2     sky130_fd_sc_hd__buf_2
xcode1     b_code_1     vss vss vdd vdd code_1     sky130_fd_sc_hd__buf_2
xcode0     b_code_0     vss vss vdd vdd code_0     sky130_fd_sc_hd__buf_2
xcodevalid b_code_valid vss vss vdd vdd code_valid sky130_fd_sc_hd__buf_2
xtrim4     b_trim_4     vss vss vdd vdd trim_4     sky130_fd_sc_hd__buf_2
xtrim3     b_trim_3     vss vss vdd vdd trim_3     sky130_fd_sc_hd__buf_2
xtrim2     b_trim_2     vss vss vdd vdd trim_2     sky130_fd_sc_hd__buf_2
xtrim1     b_trim_1     vss vss vdd vdd trim_1     sky130_fd_sc_hd__buf_2
xtrim0     b_trim_0     vss vss vdd vdd trim_0     sky130_fd_sc_hd__buf_2
xcalen     b_cal_en     vss vss vdd vdd cal_en     sky130_fd_sc_hd__buf_2
xcalk2     b_cal_k_2    vss vss vdd vdd cal_k_2    sky130_fd_sc_hd__buf_2
xcalk1     b_cal_k_1    vss vss vdd vdd cal_k_1    sky130_fd_sc_hd__buf_2
xcalk0     b_cal_k_0    vss vss vdd vdd cal_k_0    sky130_fd_sc_hd__buf_2
xforceen   b_force_en   vss vss vdd vdd force_en   sky130_fd_sc_hd__buf_2
xforcehi   b_force_hi   vss vss vdd vdd force_hi   sky130_fd_sc_hd__buf_2
xcaldone   b_cal_done   vss vss vdd vdd cal_done   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Even cycles give code 44 and odd ones 20 after calibration
.control
set num_threads=1
save v(vdd) v(rst_n) v(cal_done) v(code_valid) v(cal_en) v(force_hi)
+    v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0)
+    v(trim_4) v(trim_3) v(trim_2) v(trim_1) v(trim_0)
tran 0.1n 5600n

meas tran supply       find v(vdd) at=5500n
meas tran release_time when v(rst_n)=0.9 rise=1
meas tran done_time    when v(cal_done)=0.9 rise=1
meas tran valid_time   when v(code_valid)=0.9 rise=1

meas tran t4 find v(trim_4) at=5390n
meas tran t3 find v(trim_3) at=5390n
meas tran t2 find v(trim_2) at=5390n
meas tran t1 find v(trim_1) at=5390n
meas tran t0 find v(trim_0) at=5390n

meas tran e5 find v(code_5) at=5390n
meas tran e4 find v(code_4) at=5390n
meas tran e3 find v(code_3) at=5390n
meas tran e2 find v(code_2) at=5390n
meas tran e1 find v(code_1) at=5390n
meas tran e0 find v(code_0) at=5390n

meas tran o5 find v(code_5) at=5440n
meas tran o4 find v(code_4) at=5440n
meas tran o3 find v(code_3) at=5440n
meas tran o2 find v(code_2) at=5440n
meas tran o1 find v(code_1) at=5440n
meas tran o0 find v(code_0) at=5440n

let half = supply / 2
let cal_done_cycles = ceil((done_time - release_time) / 50n)
let code_valid_delay = (valid_time - done_time) / 50n
let final_trim = 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
let code_even = 32*(e5 gt half) + 16*(e4 gt half) + 8*(e3 gt half) + 4*(e2 gt half) + 2*(e1 gt half) + (e0 gt half)
let code_odd = 32*(o5 gt half) + 16*(o4 gt half) + 8*(o3 gt half) + 4*(o2 gt half) + 2*(o1 gt half) + (o0 gt half)
print cal_done_cycles
print code_valid_delay
print final_trim
print code_even
print code_odd
.endc

.end
