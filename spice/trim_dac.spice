* ------------------------------------------------------------------------------
* trim_dac.spice   5-bit stage-1 gain trim, 0.25 % a step
* ------------------------------------------------------------------------------
.subckt trim_dac vdd vss ip in vcpl outp outn t0 t1 t2 t3 t4

* ---- bit complements -------------------------------------------------------------
XI0    t0    tb0   vdd vss  gate_inv
XI1    t1    tb1   vdd vss  gate_inv
XI2    t2    tb2   vdd vss  gate_inv
XI3    t3    tb3   vdd vss  gate_inv
XI4    t4    tb4   vdd vss  gate_inv

* ---- p side ------------------------------------------------------------------------
* Each bit copies the residue mirror diode (W=25 L=0.5) and is steered to outp or
* dumped, so the mirror load never changes with the code.
* bit 0: 0.005 of the diode; below minimum width, so length scales instead
XMT0p  x0p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=1.68  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMK0p  y0p    vcpl   x0p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=0.7  nf=4   ad=0.488   as=0.488   pd=5.68   ps=5.68
XSO0p  outp   tb0    y0p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD0p  vss    t0     y0p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
* bit 1: 0.01
XMT1p  x1p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.84  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMK1p  y1p    vcpl   x1p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=0.7  nf=4   ad=0.488   as=0.488   pd=5.68   ps=5.68
XSO1p  outp   tb1    y1p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD1p  vss    t1     y1p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
* bit 2: 0.02, half a finger
XMT2p  x2p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.5   L=0.5   nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
XMK2p  y2p    vcpl   x2p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7  nf=4   ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO2p  outp   tb2    y2p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD2p  vss    t2     y2p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
* bit 3: 0.04, one finger
XMT3p  x3p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.5   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3p  y3p    vcpl   x3p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.7  nf=4   ad=1.16   as=1.16   pd=10.32   ps=10.32
XSO3p  outp   tb3    y3p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD3p  vss    t3     y3p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* bit 4: 0.08, two fingers, exact against the diode (stages 2 to 4 hold it on)
XMT4p  x4p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   nf=2   ad=0.58   as=0.58   pd=3.16   ps=3.16
XMK4p  y4p    vcpl   x4p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.7  nf=8   ad=2.32   as=2.32   pd=20.64   ps=20.64
XSO4p  outp   tb4    y4p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD4p  vss    t4     y4p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- n side ------------------------------------------------------------------------
XMT0n  x0n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=1.68  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMK0n  y0n    vcpl   x0n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=0.7  nf=4   ad=0.488   as=0.488   pd=5.68   ps=5.68
XSO0n  outn   tb0    y0n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD0n  vss    t0     y0n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMT1n  x1n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.84  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMK1n  y1n    vcpl   x1n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=0.7  nf=4   ad=0.488   as=0.488   pd=5.68   ps=5.68
XSO1n  outn   tb1    y1n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD1n  vss    t1     y1n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMT2n  x2n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.5   L=0.5   nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
XMK2n  y2n    vcpl   x2n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7  nf=4   ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO2n  outn   tb2    y2n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD2n  vss    t2     y2n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
XMT3n  x3n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.5   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3n  y3n    vcpl   x3n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.7  nf=4   ad=1.16   as=1.16   pd=10.32   ps=10.32
XSO3n  outn   tb3    y3n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD3n  vss    t3     y3n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMT4n  x4n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   nf=2   ad=0.58   as=0.58   pd=3.16   ps=3.16
XMK4n  y4n    vcpl   x4n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.7  nf=8   ad=2.32   as=2.32   pd=20.64   ps=20.64
XSO4n  outn   tb4    y4n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD4n  vss    t4     y4n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends trim_dac
