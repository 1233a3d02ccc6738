Cascoded diode loops: step response at 48 and 112 uA branch current
* ------------------------------------------------------------------------------
* diode_step.sp   step response of the S/H and residue diode loops
* ------------------------------------------------------------------------------
* Stage 1 tracks for the whole record, so its diodes see each step with their
* track-phase loads. The residue diode is stepped by its own DAC unit.
.param tfirst=600n spacing=200n shift=0

* ---- supplies ----------------------------------------------------------------------
Vdd     vdd     0  pwl(0 0 100n {vdd})
Vctl    vctl    0  pwl(0 0 100n {vdd})

* ---- reference ---------------------------------------------------------------------
Iref    0     iref   pwl(0 0 100n 20u)
Rref    iref  0      100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                       bias

* ---- phases: every S/H tracks, every comparator in reset -----------------------------
Vph     phs   0      pwl(0 0 100n {vdd})
Rph     phs   ph     50
Rphb    phb   0      50
Rlat    lat   0      50

* ---- controls through kit buffers, as from the logic ---------------------------------
* trim 16, DAC enabled, stage-1 digit forced. force_hi low gives d = 0, high d = +1.
Vhigh   high  0      pwl(0 0 100n {vdd})
Vfhi    fhis  0      pwl(0 0 100n {vdd}
+                        {tfirst+spacing} {vdd}   {tfirst+spacing+1n} 0
+                        {tfirst+2*spacing} 0     {tfirst+2*spacing+1n} {vdd}
+                        {tfirst+5*spacing} {vdd} {tfirst+5*spacing+1n} 0)
Xbt4    high  0 0 vctl vctl t4       sky130_fd_sc_hd__buf_2
Xbt3    0     0 0 vctl vctl t3       sky130_fd_sc_hd__buf_2
Xbt2    0     0 0 vctl vctl t2       sky130_fd_sc_hd__buf_2
Xbt1    0     0 0 vctl vctl t1       sky130_fd_sc_hd__buf_2
Xbt0    0     0 0 vctl vctl t0       sky130_fd_sc_hd__buf_2
Xben    high  0 0 vctl vctl en       sky130_fd_sc_hd__buf_2
Xbfen   high  0 0 vctl vctl force_en sky130_fd_sc_hd__buf_2
Xbfhi   fhis  0 0 vctl vctl force_hi sky130_fd_sc_hd__buf_2

* ---- input: Norton sources, 1 Mohm || 0.5 pF on each pin ------------------------------
* Pin currents add to Ie: +32 uA gives a 112 uA branch, -32 uA a 48 uA one.
* shift takes up the corner's departure of Ie from 80 uA, found by a first run.
Iinp    0     inp    pwl(0 0 100n {32u+shift}
+                        {tfirst} {32u+shift}             {tfirst+1n} {-32u+shift}
+                        {tfirst+3*spacing} {-32u+shift}  {tfirst+3*spacing+1n} {32u+shift}
+                        {tfirst+4*spacing} {32u+shift}   {tfirst+4*spacing+1n} {16u+shift})
Iinn    0     inn    pwl(0 0 100n {-32u+shift}
+                        {tfirst} {-32u+shift}            {tfirst+1n} {32u+shift}
+                        {tfirst+3*spacing} {32u+shift}   {tfirst+3*spacing+1n} {-32u+shift}
+                        {tfirst+4*spacing} {-32u+shift}  {tfirst+4*spacing+1n} {-16u+shift})
Rinp    inp   0      1meg
Cinp    inp   0      0.5p
Rinn    inn   0      1meg
Cinn    inn   0      0.5p

* ---- stage 1 under test, stage 2 and the flash as its load ---------------------------
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/flash.spice
X1      vdd 0 inp inn o1p o1n ph phb lat en s1a s1b force_en force_hi t0 t1 t2 t3 t4
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage1
X2      vdd 0 o1p o1n o2p o2n ph phb lat 0 s2a s2b
+       vbn vbp vcp vcn vcpl vcnw vbd                                   stage
Xf      vdd 0 o2p o2n ph phb lat f1 f2 f3 vbn vbp vcp vcn               flash

Cs1a    s1a   0  2f
Cs1b    s1b   0  2f
Cs2a    s2a   0  2f
Cs2b    s2b   0  2f
Cf1     f1    0  2f
Cf2     f2    0  2f
Cf3     f3    0  2f

* ---- analysis ------------------------------------------------------------------------------
.option method=gear
* settling is judged to 0.1 %, so the tolerance is ten times finer
.option reltol=1e-4
.csparam tfirst={tfirst}
.csparam spacing={spacing}
.control
set num_threads=1
let tstop = tfirst + 6*spacing
* Ie at this corner: branches before the first step, then the pin levels moved
* so that they settle at 48 and 112 uA
let t_level = tfirst - 10n
save @m.x1.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.x1.xres.xmpdp.msky130_fd_pr__pfet_01v8_lvt[id]
+    v(force_hi) v(inp) v(x1.ip) v(vcpl)
tran 0.1n $&tfirst 0 0.5n
meas tran branch_high find @m.x1.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_level
meas tran branch_low  find @m.x1.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_level
let shift = (112u - abs(branch_high) + 48u - abs(branch_low)) / 2
alterparam shift = $&shift
reset

* reset drops the save list
save @m.x1.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xcore.xmdioden.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.x1.xres.xmpdp.msky130_fd_pr__pfet_01v8_lvt[id]
+    v(force_hi) v(inp) v(x1.ip) v(vcpl)
tran 0.02n $&tstop 0 0.1n

let sh_diode = 1e6 * abs(@m.x1.xcore.xmdiodep.msky130_fd_pr__nfet_01v8_lvt[id])
let residue_diode = 1e6 * abs(@m.x1.xres.xmpdp.msky130_fd_pr__pfet_01v8_lvt[id])

* steps: S/H pin to 48 and to 112 uA, DAC unit off the residue diode (to 48 uA)
* and onto it (to 112 uA)
let step_time  = vector(4)
let step_time[0] = tfirst
let step_time[1] = tfirst + 3*spacing
let step_time[2] = tfirst + 2*spacing
let step_time[3] = tfirst + 5*spacing
let index = 0
foreach name sh_diode_48 sh_diode_112 residue_diode_48 residue_diode_112
  if index < 2
    let response = sh_diode
  else
    let response = residue_diode
  end
  let t_step    = step_time[index]
  let t_before  = t_step - 1n
  let t_check   = t_step + 20n
  let t_settled = t_step + spacing - 20n
  let t_end     = t_step + spacing - 10n
  meas tran initial find response at=$&t_before
  meas tran final   avg  response from=$&t_settled to=$&t_end
  meas tran highest max  response from=$&t_step to=$&t_settled
  meas tran lowest  min  response from=$&t_step to=$&t_settled
  meas tran checked find response at=$&t_check
  meas tran line_before find v(vcpl) at=$&t_before
  meas tran line_high   max  v(vcpl) from=$&t_step to=$&t_settled
  meas tran line_low    min  v(vcpl) from=$&t_step to=$&t_settled
  let step = final - initial
  if step > 0
    let overshoot = 100 * (highest - final) / step
  else
    let overshoot = 100 * (lowest - final) / step
  end
  let error = 100 * abs(checked - final) / final
  let line_kick = 500 * (line_high - line_low + abs(line_high + line_low - 2*line_before))
  echo "{$name}_ua = $&final"
  echo "{$name}_step_ua = $&step"
  echo "{$name}_overshoot_pct = $&overshoot"
  echo "{$name}_error_20ns_pct = $&error"
  echo "{$name}_vcpl_kick_mv = $&line_kick"
  let index = index + 1
end
rusage all
.endc
.end
