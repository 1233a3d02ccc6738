clkgen testbench: phase gaps, delays and edges
* ----------------------------------------------------------------------------
* clkgen.sp
* Phase generator timing under its real loads
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- loads
* S/H sampling switch and dummy gates, one core
.subckt switch_gate_load g vss
XMswitch   vss g vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMdummy    vss g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends switch_gate_load

* comparator latch pin: tail and four reset switches
.subckt latch_load g vdd vss
XMtail     vss g vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMreset1   vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset2   vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset3   vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset4   vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch_load

* residue DAC steering gates, one cell
.subckt steering_load g vdd vss
XMsteern   vss g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteerp   vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends steering_load

* ---------------------------------------------------------------- supply and clock
Vsupply    vdd    0       PWL(0 0 100n {vdd})
Vclock     clksrc 0       PULSE(0 {vdd} 200n 1n 1n 24n 50n)
Rclock     clksrc clk     50

Xclkgen    vdd 0 clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl clkgen

* ---------------------------------------------------------------- phase loads
* ph1 and ph1b: stages 1 and 3 and the flash
Xph1a      ph1  0  switch_gate_load
Xph1b      ph1  0  switch_gate_load
Xph1c      ph1  0  switch_gate_load
Xph1ba     ph1b 0  switch_gate_load
Xph1bb     ph1b 0  switch_gate_load
Xph1bc     ph1b 0  switch_gate_load

* ph2 and ph2b: stages 2 and 4
Xph2a      ph2  0  switch_gate_load
Xph2b      ph2  0  switch_gate_load
Xph2ba     ph2b 0  switch_gate_load
Xph2bb     ph2b 0  switch_gate_load

* lat1: seven comparators
Xlat1a     lat1 vdd 0  latch_load
Xlat1b     lat1 vdd 0  latch_load
Xlat1c     lat1 vdd 0  latch_load
Xlat1d     lat1 vdd 0  latch_load
Xlat1e     lat1 vdd 0  latch_load
Xlat1f     lat1 vdd 0  latch_load
Xlat1g     lat1 vdd 0  latch_load

* lat2: four comparators
Xlat2a     lat2 vdd 0  latch_load
Xlat2b     lat2 vdd 0  latch_load
Xlat2c     lat2 vdd 0  latch_load
Xlat2d     lat2 vdd 0  latch_load

* DAC enables: two residue cells, one residue cell
Xdac1a     dac1 vdd 0  steering_load
Xdac1b     dac1 vdd 0  steering_load
Xdac2a     dac2 vdd 0  steering_load

* logic clock: flip-flop clock pins
Xclkla     clkl 0 0 vdd vdd clklx1 sky130_fd_sc_hd__inv_2
Xclklb     clkl 0 0 vdd vdd clklx2 sky130_fd_sc_hd__inv_2
Xclklc     clkl 0 0 vdd vdd clklx3 sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- measurements
.control
option num_threads=1
save v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(lat1) v(lat2) v(dac1) v(dac2) v(clkl) v(vdd)
tran 0.1n 400n

meas tran supply find v(vdd) at=150n
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* one settled period from 300 ns
meas tran ph1_fall  when v(ph1)=$&half fall=1 from=300n
meas tran ph1_rise  when v(ph1)=$&half rise=1 from=300n
meas tran ph2_rise  when v(ph2)=$&half rise=1 from=300n
meas tran ph2_fall  when v(ph2)=$&half fall=1 from=300n
meas tran ph1b_rise when v(ph1b)=$&half rise=1 from=300n
meas tran ph1b_fall when v(ph1b)=$&half fall=1 from=300n
meas tran ph2b_rise when v(ph2b)=$&half rise=1 from=300n
meas tran ph2b_fall when v(ph2b)=$&half fall=1 from=300n
meas tran lat1_rise when v(lat1)=$&half rise=1 from=300n
meas tran lat1_fall when v(lat1)=$&half fall=1 from=300n
meas tran lat2_rise when v(lat2)=$&half rise=1 from=300n
meas tran lat2_fall when v(lat2)=$&half fall=1 from=300n
meas tran dac1_rise when v(dac1)=$&half rise=1 from=300n
meas tran dac1_fall when v(dac1)=$&half fall=1 from=300n
meas tran dac2_rise when v(dac2)=$&half rise=1 from=300n
meas tran dac2_fall when v(dac2)=$&half fall=1 from=300n
meas tran clk_rise  when v(clk)=$&half rise=1 from=299n
meas tran clkl_rise when v(clkl)=$&half rise=1 from=299n

* the period starts at 300 ns: ph1 rises in it, ph2 falls first
let gap_ph1_ph2 = (ph2_rise - ph1_fall)*1e9
let gap_ph2_ph1 = (ph1_rise - ph2_fall)*1e9
let gap_min = min(gap_ph1_ph2, gap_ph2_ph1)
echo "clkgen_gap_ph1_ph2_ns = $&gap_ph1_ph2"
echo "clkgen_gap_ph2_ph1_ns = $&gap_ph2_ph1"
echo "clkgen_gap_min_ns = $&gap_min"

let ph1_start = (ph1_rise - 300n)*1e9
let ph1_end = (ph1_fall - 300n)*1e9
let ph2_start = (ph2_rise - 300n)*1e9
let ph2_end = (ph2_fall - 300n)*1e9 + 50
echo "clkgen_ph1_start_ns = $&ph1_start"
echo "clkgen_ph1_end_ns = $&ph1_end"
echo "clkgen_ph2_start_ns = $&ph2_start"
echo "clkgen_ph2_end_ns = $&ph2_end"

let skew1 = max(abs(ph1b_fall - ph1_rise), abs(ph1b_rise - ph1_fall))*1e9
let skew2 = max(abs(ph2b_fall - ph2_rise), abs(ph2b_rise - ph2_fall))*1e9
let skew_max = max(skew1, skew2)
echo "clkgen_skew_ph1_ns = $&skew1"
echo "clkgen_skew_ph2_ns = $&skew2"
echo "clkgen_skew_max_ns = $&skew_max"

let lat1_delay = (lat1_rise - ph2_rise)*1e9
let lat1_lag = (lat1_fall - ph2_fall)*1e9
let lat2_delay = (lat2_rise - ph1_rise)*1e9
let lat2_lag = (lat2_fall - ph1_fall)*1e9
let dac1_delay = (dac1_rise - ph2_rise)*1e9
let dac1_lag = (dac1_fall - ph2_fall)*1e9
let dac2_delay = (dac2_rise - ph1_rise)*1e9
let dac2_lag = (dac2_fall - ph1_fall)*1e9
let clkl_delay = (clkl_rise - clk_rise)*1e9
echo "clkgen_lat1_delay_ns = $&lat1_delay"
echo "clkgen_lat1_fall_lag_ns = $&lat1_lag"
echo "clkgen_lat2_delay_ns = $&lat2_delay"
echo "clkgen_lat2_fall_lag_ns = $&lat2_lag"
echo "clkgen_dac1_delay_ns = $&dac1_delay"
echo "clkgen_dac1_fall_lag_ns = $&dac1_lag"
echo "clkgen_dac2_delay_ns = $&dac2_delay"
echo "clkgen_dac2_fall_lag_ns = $&dac2_lag"
echo "clkgen_clkl_delay_ns = $&clkl_delay"

* slowest 10-90 edge over every output
let edge_max = 0
foreach node ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl
  meas tran edge_rise trig v($node) val=$&low rise=1 from=300n targ v($node) val=$&high rise=1 from=300n
  meas tran edge_fall trig v($node) val=$&high fall=1 from=300n targ v($node) val=$&low fall=1 from=300n
  let edge_max = max(edge_max, max(edge_rise, edge_fall)*1e9)
end
echo "clkgen_edge_max_ns = $&edge_max"
.endc

.end
