comparator supply current in reset and in evaluation, by branch
* ----------------------------------------------------------------------------
* comparator_supply.sp
* Comparator supply current in reset and evaluation
* ----------------------------------------------------------------------------
* The two comparators of a stage sit on one pair of gates, each on its own
* supply meter. The +16 uA comparator's decision changes every period, the
* -16 uA comparator's never does.
.param periods=8 first=6

* ---------------------------------------------------------------- output load
* residue cell gate and a logic input on each output
.subckt output_load x vdd vss
XMresiduen  vss  x  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresiduep  vdd  x  vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlogicn    y    x  vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMlogicp    y    x  vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends output_load

* ---------------------------------------------------------------- supply
Vsupply    vdd    0       PWL(0 0 100n {vdd})
Vmeterp    vdd    vddp    0
Vmeterm    vdd    vddm    0

* ---------------------------------------------------------------- bias
Iref       0      iref    PWL(0 0 100n 20u)
Rref       iref   0       100Meg
Xbias      vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd   bias

* ---------------------------------------------------------------- held gates
* Norton inputs of Ie +/- i/2 into the S/H diodes. i alternates between +8
* and +24 uA, changing 5 ns into each reset.
Iinp       0      gp      PULSE(84u 92u 255n 1n 1n 49n 100n)
Rinp       gp     0       1Meg
Cinp       gp     0       0.5p
XMdiodep   gp     gp      0    0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

Iinn       0      gn      PULSE(76u 68u 255n 1n 1n 49n 100n)
Rinn       gn     0       1Meg
Cinn       gn     0       0.5p
XMdioden   gn     gn      0    0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- latch clock
* high from 25.5 to 49.5 ns of each period, as lat1
Vlatch     latsrc 0       PULSE(0 {vdd} 225n 1n 1n 23n 50n)
Rlatch     latsrc latch   50

* ---------------------------------------------------------------- comparators
* as in a stage: +16 uA, and -16 uA with gates and outputs swapped
Xcomparatorp    vddp 0 gp gn vcn vbn 0 latch qp   qpb  comparator
Xcomparatorm    vddm 0 gn gp vcn vbn 0 latch qmb  qm   comparator

Xloadp     qp    vdd 0  output_load
Xloadpb    qpb   vdd 0  output_load
Xloadm     qm    vdd 0  output_load
Xloadmb    qmb   vdd 0  output_load

* ---------------------------------------------------------------- measurements
.option method=gear
.csparam periods={periods}
.csparam first={first}
.csparam half={vdd/2}
.control
set num_threads=1
let tstop = 200n + (first + periods + 1)*50n
save v(latch) v(qp) v(qm) i(Vmeterp) i(Vmeterm)
+ @m.xcomparatorp.xmloadp.msky130_fd_pr__pfet_01v8_lvt[id]  @m.xcomparatorp.xmloadn.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcomparatorp.xmlatchpa.msky130_fd_pr__pfet_01v8[id]    @m.xcomparatorp.xmlatchpb.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmresetoa.msky130_fd_pr__pfet_01v8[id]    @m.xcomparatorp.xmresetob.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmresetxa.msky130_fd_pr__pfet_01v8[id]    @m.xcomparatorp.xmresetxb.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmbufap1.msky130_fd_pr__pfet_01v8[id]     @m.xcomparatorp.xmbufap2.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmbufbp1.msky130_fd_pr__pfet_01v8[id]     @m.xcomparatorp.xmbufbp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmnandqp1.msky130_fd_pr__pfet_01v8[id]    @m.xcomparatorp.xmnandqp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomparatorp.xmnandbp1.msky130_fd_pr__pfet_01v8[id]    @m.xcomparatorp.xmnandbp2.msky130_fd_pr__pfet_01v8[id]
tran 0.05n $&tstop 0 0.2n

* branch currents in uA: channel current of every PMOS on the supply
let total  = 1e6 * i(Vmeterp)
let steady = 1e6 * i(Vmeterm)
let loads  = 1e6 * (@m.xcomparatorp.xmloadp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparatorp.xmloadn.msky130_fd_pr__pfet_01v8_lvt[id])
let latch_pair  = 1e6 * (@m.xcomparatorp.xmlatchpa.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmlatchpb.msky130_fd_pr__pfet_01v8[id])
let latch_reset = 1e6 * (@m.xcomparatorp.xmresetoa.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmresetob.msky130_fd_pr__pfet_01v8[id]
+                       + @m.xcomparatorp.xmresetxa.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmresetxb.msky130_fd_pr__pfet_01v8[id])
let latch = latch_pair + latch_reset
let buffers = 1e6 * (@m.xcomparatorp.xmbufap1.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmbufap2.msky130_fd_pr__pfet_01v8[id]
+                   + @m.xcomparatorp.xmbufbp1.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmbufbp2.msky130_fd_pr__pfet_01v8[id])
let sr_latch = 1e6 * (@m.xcomparatorp.xmnandqp1.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmnandqp2.msky130_fd_pr__pfet_01v8[id]
+                    + @m.xcomparatorp.xmnandbp1.msky130_fd_pr__pfet_01v8[id] + @m.xcomparatorp.xmnandbp2.msky130_fd_pr__pfet_01v8[id])
* gate and junction charge drawn through the supply pins rather than a channel
let other = total - loads - latch - buffers - sr_latch

* evaluation while latch is high (25.5 to 49.5 ns), reset for the rest
foreach branch total steady loads latch buffers sr_latch other
  let eval_sum = 0
  let reset_sum = 0
  let cycle = first
  while cycle < first + periods
    let t_rise = 225.5n + cycle*50n
    let t_fall = t_rise + 24n
    let t_next = t_rise + 50n
    meas tran window_eval  avg $branch from=$&t_rise to=$&t_fall
    meas tran window_reset avg $branch from=$&t_fall to=$&t_next
    let eval_sum = eval_sum + window_eval
    let reset_sum = reset_sum + window_reset
    let cycle = cycle + 1
  end
  let eval_avg = eval_sum / periods
  let reset_avg = reset_sum / periods
  let period_avg = (24*eval_avg + 26*reset_avg) / 50
  echo "comparator_{$branch}_eval_ua = $&eval_avg"
  echo "comparator_{$branch}_reset_ua = $&reset_avg"
  echo "comparator_{$branch}_period_ua = $&period_avg"
end

* decisions: qp high in odd periods (+24 uA) and low in even ones, qm always high
let missed = 0
let cycle = first
while cycle < first + periods
  let t_check = 245n + cycle*50n
  meas tran q_toggle find v(qp) at=$&t_check
  meas tran q_steady find v(qm) at=$&t_check
  let parity = cycle - 2*floor(cycle/2)
  if parity > 0.5
    if q_toggle < half
      let missed = missed + 1
    end
  else
    if q_toggle > half
      let missed = missed + 1
    end
  end
  if q_steady < half
    let missed = missed + 1
  end
  let cycle = cycle + 1
end
echo "comparator_missed_decisions = $&missed"
rusage all
.endc

.end
