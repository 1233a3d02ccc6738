* ------------------------------------------------------------------------------
* cal_dac.spice   calibration current, 15.15 + 0.32 k uA
* ------------------------------------------------------------------------------
.subckt cal_dac vdd vss inp vbp cal_en k0 k1 k2

* ---- selects -----------------------------------------------------------------------
XIe    cal_en  enb    vdd vss  gate_inv
XN0    cal_en k0  s0b  vdd vss  gate_nand2
XN1    cal_en k1  s1b  vdd vss  gate_nand2
XN2    cal_en k2  s2b  vdd vss  gate_nand2
XI0    s0b   s0    vdd vss  gate_inv
XI1    s1b   s1    vdd vss  gate_inv
XI2    s2b   s2    vdd vss  gate_inv

* ---- sources -----------------------------------------------------------------------
* Copies of the 20 uA reference on vbp (five 2 um fingers at L=1).
* base, 15.15 uA at tt: every point keeps 0.06 uA or more from the ideal back-end
* transitions (16 and 18 uA) at every corner, and 0.12 uA at tt
XMB    xb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=7.62  L=1     nf=4  ad=2.21   as=2.21   pd=9.94   ps=9.94
* The steps are whole units of W=2 L=9.5, 0.32 uA at tt and 0.31 to 0.33 uA over
* corners, above the 0.26 uA that tiles a back-end step at the lowest trim. A
* W=0.42 copy moved by 40 % over the same corners. A unit matches to about 1 %.
* k0, one unit
XM0    x0    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* k1, two units
XM1a   x1    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM1b   x1    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* k2, four units
XM2a   x2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2b   x2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2c   x2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2d   x2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2     L=9.5   nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- steering, into inp or dumped --------------------------------------------------
XSBi   inp   enb   xb    vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSBd   vss   cal_en xb   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XS0i   inp   s0b   x0    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XS0d   vss   s0    x0    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XS1i   inp   s1b   x1    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XS1d   vss   s1    x1    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XS2i   inp   s2b   x2    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XS2d   vss   s2    x2    vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
.ends cal_dac
