* ------------------------------------------------------------------------------
* trim_fixed.spice   gain-2 completion for the untrimmed stages
* ------------------------------------------------------------------------------
.subckt trim_fixed vdd vss ip in vcpl outp outn

* Bit 4 of the trim DAC alone, held on: stages 2 to 4 sit at code 16 (gain 2.00).
* The switch is kept so that its drop matches the trimmed stage.
XMT4p  x4p    ip     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   nf=2   ad=0.58   as=0.58   pd=3.16   ps=3.16
XMK4p  y4p    vcpl   x4p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.7  nf=8   ad=2.32   as=2.32   pd=20.64   ps=20.64
XSO4p  outp   vss    y4p   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMT4n  x4n    in     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   nf=2   ad=0.58   as=0.58   pd=3.16   ps=3.16
XMK4n  y4n    vcpl   x4n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.7  nf=8   ad=2.32   as=2.32   pd=20.64   ps=20.64
XSO4n  outn   vss    y4n   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends trim_fixed
