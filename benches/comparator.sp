comparator testbench: offset, decision delay and supply current
* ----------------------------------------------------------------------------
* comparator.sp
* Four comparators on one pair of held gates
* ----------------------------------------------------------------------------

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
Vmeter     vdd    vddcmp  0

* ---------------------------------------------------------------- bias
* 20 uA reference into the vbn diode, mirrored into the vcn stack
Iref       0      vbn     PWL(0 0 100n 20u)
Rref       vbn    0       100Meg
XMbiasn    vbn    vbn     0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirrorn  pgate  vbn     0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmirrorp  pgate  pgate   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMsourcep  vcn    pgate   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* vcn stack: a cascode over a copy, both at the copy's 20 uA
XMstackc   vcn    vcn     stack 0   sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMstackd   stack  stack   0    0    sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ---------------------------------------------------------------- held gates
* Norton inputs of Ie +/- i/2 into the S/H diodes. i steps +/-1 uA around
* each threshold for 16 cycles, then ramps from -30 to +46 uA at 0.5 uA a
* cycle from 1006 ns.
Iinp       0      gp      PWL(
+ 0n 0u  100n 80u  205n 80u  206n 80.5u  255n 80.5u  256n 79.5u
+ 305n 79.5u  306n 80.5u  355n 80.5u  356n 79.5u  405n 79.5u  406n 88.5u
+ 455n 88.5u  456n 87.5u  505n 87.5u  506n 88.5u  555n 88.5u  556n 87.5u
+ 605n 87.5u  606n 96.5u  655n 96.5u  656n 95.5u  705n 95.5u  706n 96.5u
+ 755n 96.5u  756n 95.5u  805n 95.5u  806n 72.5u  855n 72.5u  856n 71.5u
+ 905n 71.5u  906n 72.5u  955n 72.5u  956n 71.5u  1005n 71.5u  1006n 65u
+ 8606n 103u
+ )
Rinp       gp     0       1Meg
Cinp       gp     0       0.5p
* the S/H's I-V diode under its cascode on vcn, as in sh_core
XMdiodep   xp     gp      0    0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMcascodep gp     vcn     xp   0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

Iinn       0      gn      PWL(
+ 0n 0u  100n 80u  205n 80u  206n 79.5u  255n 79.5u  256n 80.5u
+ 305n 80.5u  306n 79.5u  355n 79.5u  356n 80.5u  405n 80.5u  406n 71.5u
+ 455n 71.5u  456n 72.5u  505n 72.5u  506n 71.5u  555n 71.5u  556n 72.5u
+ 605n 72.5u  606n 63.5u  655n 63.5u  656n 64.5u  705n 64.5u  706n 63.5u
+ 755n 63.5u  756n 64.5u  805n 64.5u  806n 87.5u  855n 87.5u  856n 88.5u
+ 905n 88.5u  906n 87.5u  955n 87.5u  956n 88.5u  1005n 88.5u  1006n 95u
+ 8606n 57u
+ )
Rinn       gn     0       1Meg
Cinn       gn     0       0.5p
* the S/H's I-V diode under its cascode on vcn, as in sh_core
XMdioden   xn     gn      0    0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMcascoden gn     vcn     xn   0    sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- latch clock
* high from 25.5 to 49.5 ns of each period (edge midpoints), as lat1; the
* clock generator's kit buffers give about 0.1 ns edges in the converter, and
* tedge (1 ns unless a run sets it) lets make latch_edges slow them down
.param tedge=1n
Vlatch     latsrc 0       PULSE(0 {vdd} {225.5n-tedge/2} {tedge} {tedge} {24n-tedge} 50n)
Rlatch     latsrc latch   50

* ---------------------------------------------------------------- comparators
* thresholds 0, +16 and +32 uA, and -16 uA with gates and outputs swapped
Xcomparator0    vddcmp 0 gp gn vcn 0   0   latch q0    q0b   comparator
Xcomparator16   vddcmp 0 gp gn vcn vbn 0   latch q16   q16b  comparator
Xcomparator32   vddcmp 0 gp gn vcn vbn vbn latch q32   q32b  comparator
Xcomparatorm16  vddcmp 0 gn gp vcn vbn 0   latch qm16b qm16  comparator

Xload0     q0    vdd 0  output_load
Xload0b    q0b   vdd 0  output_load
Xload16    q16   vdd 0  output_load
Xload16b   q16b  vdd 0  output_load
Xload32    q32   vdd 0  output_load
Xload32b   q32b  vdd 0  output_load
Xloadm16   qm16  vdd 0  output_load
Xloadm16b  qm16b vdd 0  output_load

* ---------------------------------------------------------------- measurements
.control
option num_threads=1
option method=gear trtol=1
save v(latch) v(vdd) v(q0) v(q0b) v(q16) v(q16b) v(q32) v(q32b) v(qm16) v(qm16b) i(Vmeter)
+ v(xcomparator0.outa) v(xcomparator0.outb) v(xcomparator16.outa) v(xcomparator16.outb)
+ v(xcomparator32.outa) v(xcomparator32.outb) v(xcomparatorm16.outa) v(xcomparatorm16.outb)
tran 0.1n 8600n

meas tran supply find v(vdd) at=150n
let half = supply/2

* toggles: q must follow +/-1 uA steps around each nominal threshold
let missed = 0
let group = 0
foreach name 0 16 32 m16
  let cycle = 1
  while cycle < 4
    let t_latch = 200n + (4*group + cycle)*50n + 25.5n
    let t_stop = t_latch + 20n
    meas tran q_low  min v(q$name) from=$&t_latch to=$&t_stop
    meas tran q_high max v(q$name) from=$&t_latch to=$&t_stop
    if q_low > half | q_high < half
      let missed = missed + 1
    end
    let cycle = cycle + 1
  end
  let group = group + 1
end
echo "comparator_missed_decisions = $&missed"

* offset: the ramp input at the first latch edge that sets q, less half a
* step. Delay: latch to the first falling latch output 2 cycles (1 uA)
* either side of the trip, plus the SR latch delay seen on the trip cycle.
* Wrong decisions: at every latch edge from 1075.5 ns q must read high above
* the comparator's own trip and low below it. Decisions within 1 uA of the
* trip are left to the offset and noise; a wrong one further out is a
* decision that the latch edge spoilt. A comparator without a trip counts one.
let ramp_start = 1006n
let index = 0
let offset_worst = 0
let delay_max = 0
let wrong_far = 0
foreach name 0 16 32 m16
  let threshold = 16*index
  if index = 3
    let threshold = -16
  end
  let t_first_edge = ramp_start + 30n
  meas tran q_start find v(q$name) at=$&t_first_edge
  meas tran q_high max v(q$name) from=$&ramp_start to=8590n
  if q_start > half | q_high < half
    let offset = 99
    let delay_max = 20
    let wrong_far = wrong_far + 1
  else
    meas tran t_trip when v(q$name)=$&half rise=1 from=$&ramp_start
    let trip_cycle = floor((t_trip - 200n)/50n)
    let t_edge = 200n + trip_cycle*50n + 25.5n
    let trip = -30 + (t_edge - ramp_start)*1e7 - 0.25
    let offset = trip - threshold

    let resolve = 0
    foreach step -2 0 2
      let t_latch = t_edge + $step*50n
      let t_stop = t_latch + 20n
      let t_first = 20
      foreach side outa outb
        meas tran side_low min v(xcomparator{$name}.{$side}) from=$&t_latch to=$&t_stop
        if side_low < half
          meas tran t_fall when v(xcomparator{$name}.{$side})=$&half fall=1 from=$&t_latch to=$&t_stop
          let t_first = min(t_first, (t_fall - t_latch)*1e9)
        end
      end
      if $step = 0
        let latch_ns = (t_trip - t_edge)*1e9 - t_first
      else
        let resolve = max(resolve, t_first)
      end
    end
    let delay_max = max(delay_max, resolve + latch_ns)
    echo "comparator_resolve_{$name}_ns = $&resolve"

    let cycle = 17
    while cycle < 168
      let t_ramp_edge = 200n + cycle*50n + 25.5n
      let level = -30 + (t_ramp_edge - ramp_start)*1e7
      let t_read = t_ramp_edge + 20n
      meas tran q_read find v(q$name) at=$&t_read
      if abs(level - trip) > 1
        if (level > trip) & (q_read < half)
          let wrong_far = wrong_far + 1
        end
        if (level < trip) & (q_read > half)
          let wrong_far = wrong_far + 1
        end
      end
      let cycle = cycle + 1
    end
  end
  echo "comparator_offset_{$name}_ua = $&offset"
  if index = 0
    let offset_zero = abs(offset)
  else
    let offset_worst = max(offset_worst, abs(offset))
  end
  let index = index + 1
end
echo "comparator_delay_ns = $&delay_max"
echo "comparator_wrong_decisions = $&wrong_far"
echo "comparator_offset_zero_ua = $&offset_zero"
echo "comparator_offset_ua = $&offset_worst"

* supply current per comparator over one period near i = 0
meas tran supply_avg avg i(Vmeter) from=4000n to=4050n
let supply_ua = supply_avg*1e6/4
echo "comparator_supply_ua = $&supply_ua"
.endc

.end
