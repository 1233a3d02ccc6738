* ------------------------------------------------------------------------------
* trim_fixed.spice   gain-2 completion for the untrimmed stages
* ------------------------------------------------------------------------------
.subckt trim_fixed vdd vss ip in vcpl outp outn

* Legs 3 and 4 of the trim DAC, held on: stages 2 to 4 sit at code 16 (gain 2.00).
* The same 4-finger instances, cascodes and output switches as the trim DAC, so the
* two currents track at every corner.

* ---- p side ------------------------------------------------------------------------
XMU3ap  x3ap   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3ap  y3p    vcpl   x3ap   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU3bp  x3bp   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3bp  y3p    vcpl   x3bp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO3p   outp   vss    y3p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4ap  x4ap   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4ap  y4p    vcpl   x4ap   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU4bp  x4bp   ip     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4bp  y4p    vcpl   x4bp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO4p   outp   vss    y4p    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- n side ------------------------------------------------------------------------
XMU3an  x3an   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3an  y3n    vcpl   x3an   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU3bn  x3bn   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK3bn  y3n    vcpl   x3bn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO3n   outn   vss    y3n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMU4an  x4an   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4an  y4n    vcpl   x4an   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XMU4bn  x4bn   in     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68  L=1.68  nf=4  ad=0.487  as=0.487  pd=5.68   ps=5.68
XMK4bn  y4n    vcpl   x4bn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.7   nf=4  ad=0.58   as=0.58   pd=6.32   ps=6.32
XSO4n   outn   vss    y4n    vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends trim_fixed
