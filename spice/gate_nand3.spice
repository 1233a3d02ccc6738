* ------------------------------------------------------------------------------
* gate_nand3.spice   minimum-size three-input static CMOS NAND
* ------------------------------------------------------------------------------
.subckt gate_nand3 a b c y vdd vss
XMN1   y     a     n1    vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMN2   n1    b     n2    vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMN3   n2    c     vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP1   y     a     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP2   y     b     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP3   y     c     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
.ends gate_nand3
