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

* ---- thermometer segments from t3 and t4 -----------------------------------------
* legs 3 to 5 on for codes from 8, 16 and 24: u3 = t3 | t4, t4, u5 = t3 & t4
XN1    tb3 tb4  u3    vdd vss  gate_nand2
XI5    u3    u3b   vdd vss  gate_inv
XN3    t3  t4   u5b   vdd vss  gate_nand2
XI6    u5b   u5    vdd vss  gate_inv

* ---- p side ------------------------------------------------------------------------
* Every leg copies the residue mirror diode (W=25 L=0.5) through unit fingers of
* W=0.42 L=1.68, a quarter of a diode finger's W/L, so one finger is 0.005 of the
* diode. Bit 2 and each half of legs 3 to 5 are one repeated 4-finger instance
* with its own cascode. The kit shifts a device's corner threshold with its total
* width, so a wider device would part from them at ss and ff. Each leg is steered
* to the output or dumped, so the mirror load never changes with the code.
* bit 0: one unit finger, the least area at W/L 0.25
XMU0p   x0p    ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=1.68  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* cascodes at the diode cascode's current density, so the unit drains match the diode's
XMK0p   y0p    vcpl   x0p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.5   L=0.7   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XSO0p   outp   tb0    y0p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD0p   vss    t0     y0p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* bit 1: two unit fingers
XMU1p   x1p    ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.84  L=1.68  nf=2  ad=0.244  as=0.244  pd=2.84   ps=2.84
XMK1p   y1p    vcpl   x1p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.7   nf=2  ad=0.29   as=0.29   pd=3.16   ps=3.16
XSO1p   outp   tb1    y1p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD1p   vss    t1     y1p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* bit 2: one 4-finger instance
XMU2p   x2p    ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK2p   y2p    vcpl   x2p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO2p   outp   tb2    y2p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD2p   vss    t2     y2p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* bits 3 and 4 as three thermometer segments of two 4-finger instances each
XMU3ap  x3ap   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3ap  y3p    vcpl   x3ap   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU3bp  x3bp   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3bp  y3p    vcpl   x3bp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO3p   outp   u3b    y3p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD3p   vss    u3     y3p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4ap  x4ap   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4ap  y4p    vcpl   x4ap   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU4bp  x4bp   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4bp  y4p    vcpl   x4bp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO4p   outp   tb4    y4p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD4p   vss    t4     y4p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5ap  x5ap   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK5ap  y5p    vcpl   x5ap   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU5bp  x5bp   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK5bp  y5p    vcpl   x5bp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO5p   outp   u5b    y5p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD5p   vss    u5     y5p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- n side ------------------------------------------------------------------------
XMU0n   x0n    in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=1.68  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMK0n   y0n    vcpl   x0n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.5   L=0.7   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XSO0n   outn   tb0    y0n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD0n   vss    t0     y0n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMU1n   x1n    in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.84  L=1.68  nf=2  ad=0.244  as=0.244  pd=2.84   ps=2.84
XMK1n   y1n    vcpl   x1n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.7   nf=2  ad=0.29   as=0.29   pd=3.16   ps=3.16
XSO1n   outn   tb1    y1n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD1n   vss    t1     y1n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMU2n   x2n    in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK2n   y2n    vcpl   x2n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO2n   outn   tb2    y2n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XSD2n   vss    t2     y2n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMU3an  x3an   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3an  y3n    vcpl   x3an   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU3bn  x3bn   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3bn  y3n    vcpl   x3bn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO3n   outn   u3b    y3n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD3n   vss    u3     y3n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4an  x4an   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4an  y4n    vcpl   x4an   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU4bn  x4bn   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4bn  y4n    vcpl   x4bn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO4n   outn   tb4    y4n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD4n   vss    t4     y4n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU5an  x5an   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK5an  y5n    vcpl   x5an   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU5bn  x5bn   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK5bn  y5n    vcpl   x5bn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO5n   outn   u5b    y5n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSD5n   vss    u5     y5n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends trim_dac
