Hold kick: held stage value against an input step right after the hold edge
* ------------------------------------------------------------------------------
* hold_kick.sp   held value of a stage against its next input step
* ------------------------------------------------------------------------------
* Two copies of a stage track the same input. After the hold edge the input of
* one copy steps by 64 uA, as the previous residue returns to its tracking
* state, and the other copy's input stays. Their held gate voltages and output
* currents differ by the kick that the step couples onto the memory gates.
* edge is the tt hold edge (ph2 falling). Other corners move it by up to
* 0.15 ns, so the step's delay is printed at every corner.
.param period=50n edge=400.83n step=64u level=24u

* ---- supply, reference, clock ------------------------------------------------------
Vdd     vdd   0      pwl(0 0 100n {vdd})
Iref    0     iref   pwl(0 0 100n 20u)
Rref    iref  0      100meg
Vclks   clks  0      pulse(0 {vdd} 200n 1n 1n {period/2-1n} {period})
Rclks   clks  clk    50

* ---- inputs -------------------------------------------------------------------------
* Both copies track +level, then -level one period later. After each hold
* edge (edge, edge + period) the stepped copy moves by 64 uA towards the other
* sign within 0.5 to 1 ns, and returns as the next track phase starts.
.param hold2={edge+period}
.param back1={edge+26.5n} back2={edge+period+26.5n}
Iinps   0     inps   pwl(0 0 300n 0 310n {level/2}
+                        {edge+0.5n} {level/2}          {edge+1n} {(level-step)/2}
+                        {back1} {(level-step)/2}       {back1+1n} {-level/2}
+                        {hold2+0.5n} {-level/2}        {hold2+1n} {(step-level)/2}
+                        {back2} {(step-level)/2}       {back2+1n} {-level/2})
Iinns   0     inns   pwl(0 0 300n 0 310n {-level/2}
+                        {edge+0.5n} {-level/2}         {edge+1n} {(step-level)/2}
+                        {back1} {(step-level)/2}       {back1+1n} {level/2}
+                        {hold2+0.5n} {level/2}         {hold2+1n} {(level-step)/2}
+                        {back2} {(level-step)/2}       {back2+1n} {level/2})
Iinpq   0     inpq   pwl(0 0 300n 0 310n {level/2}  {back1} {level/2}  {back1+1n} {-level/2})
Iinnq   0     innq   pwl(0 0 300n 0 310n {-level/2} {back1} {-level/2} {back1+1n} {level/2})
Rinps   inps  0      1meg
Cinps   inps  0      0.5p
Rinns   inns  0      1meg
Cinns   inns  0      0.5p
Rinpq   inpq  0      1meg
Cinpq   inpq  0      0.5p
Rinnq   innq  0      1meg
Cinnq   innq  0      0.5p

* ---- blocks -------------------------------------------------------------------------
.include ../spice/stage.spice
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                      bias
Xclkg   vdd 0 clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl          clkgen

* stepped and quiet copies, on the stage-2 phases
Xs      vdd 0 inps inns osp osn ph2 ph2b lat2 dac2 sa sb
+       vbn vbp vcp vcn vcpl vcnw vbd                                 stage
Xq      vdd 0 inpq innq oqp oqn ph2 ph2b lat2 dac2 qa qb
+       vbn vbp vcp vcn vcpl vcnw vbd                                 stage
Csa     sa    0      2f
Csb     sb    0      2f
Cqa     qa    0      2f
Cqb     qb    0      2f

* next-stage inputs, tracking while the copies hold; their copies run into vdd
Vsp     osp   lsp    0
Vsn     osn   lsn    0
Vqp     oqp   lqp    0
Vqn     oqn   lqn    0
Xls     lsp lsn lgsp lgsn ldsp ldsn ph1 ph1b vcn 0                    sh_core
Xlso    vdd 0 lsp lsn ldsp ldsn vdd vdd vbp vcp vcn                   sh_out
Xlq     lqp lqn lgqp lgqn ldqp ldqn ph1 ph1b vcn 0                    sh_core
Xlqo    vdd 0 lqp lqn ldqp ldqn vdd vdd vbp vcp vcn                   sh_out

* ---- analysis -----------------------------------------------------------------------
* The held gate node must keep a charge to a few uV, so the tolerance is ten
* times tighter than the header's.
.option klu reltol=1e-4
.csparam edge={edge}
.csparam period={period}
.csparam half={vdd/2}
.control
set num_threads=1
save v(ph1) v(ph2) v(xs.gp) v(xs.gn) v(xq.gp) v(xq.gn) i(Vsp) i(Vsn) i(Vqp) i(Vqn)
let tstop = $&edge + $&period + 27e-9
tran 0.05n $&tstop 300n 0.25n

* hold edges (ph2 falling) and the next stage's sampling instants (ph1 falling)
let from_down = $&edge - 5e-9
let from_up   = $&edge + $&period - 5e-9
meas tran hold_down when v(ph2)=$&half fall=1 from=$&from_down
meas tran hold_up   when v(ph2)=$&half fall=1 from=$&from_up
meas tran read_down when v(ph1)=$&half fall=1 from=$&from_down
meas tran read_up   when v(ph1)=$&half fall=1 from=$&from_up
let step_delay_down_ns = 1e9 * ($&edge + 0.75e-9 - hold_down)
let step_delay_up_ns   = 1e9 * ($&edge + $&period + 0.75e-9 - hold_up)
echo step_delay_down_ns = $&step_delay_down_ns
echo step_delay_up_ns = $&step_delay_up_ns

* Held gate difference just before the step and at the next stage's sampling
* instant, in both copies. The quiet copy's change is the droop and settling
* that both share, so the kick is the difference of the two changes.
let gate_s = 1e3 * (v(xs.gp) - v(xs.gn))
let gate_q = 1e3 * (v(xq.gp) - v(xq.gn))
let out_s  = 1e6 * (i(Vsp) - i(Vsn))
let out_q  = 1e6 * (i(Vqp) - i(Vqn))
let before_down = $&edge + 0.45e-9
let before_up   = $&edge + $&period + 0.45e-9
foreach phase down up
  let before = before_$phase
  let read   = read_$phase
  meas tran gs0 find gate_s at=$&before
  meas tran gq0 find gate_q at=$&before
  meas tran gs1 find gate_s at=$&read
  meas tran gq1 find gate_q at=$&read
  meas tran os1 find out_s at=$&read
  meas tran oq1 find out_q at=$&read
  let held_gate_mv = gq1
  let gate_kick_mv = (gs1 - gs0) - (gq1 - gq0)
  let held_output_ua = oq1
  let output_kick_ua = os1 - oq1
  echo held_gate_{$phase}_mv = $&held_gate_mv
  echo gate_kick_{$phase}_mv = $&gate_kick_mv
  echo held_output_{$phase}_ua = $&held_output_ua
  echo output_kick_{$phase}_ua = $&output_kick_ua
end
rusage all
quit
.endc
.end
