* ------------------------------------------------------------------------------
* gate_inv.spice   minimum-size static CMOS inverter
* ------------------------------------------------------------------------------
.subckt gate_inv a y vdd vss
XMN    y     a     vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP    y     a     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
.ends gate_inv
