* ------------------------------------------------------------------------------
* cal_dac.spice   calibration current, 16.125 + 0.25 k uA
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
* Copies of the 20 uA reference (W=10 L=1, five 2 um fingers). The steps only need to be even to a few
* percent: the predicted trim is replayed on this block's simulated currents.
* base, 16.1 uA: the points straddle a stage-2 threshold with 2 uA to spare at the flash
XMB    xb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=8.29  L=1     nf=4  ad=2.4    as=2.4    pd=10.9   ps=10.9
* k0, 0.23 uA at tt
XM0    x0    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=6.4   nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* k1, 0.47 uA
XM1    x1    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=3.2   nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
* k2, 0.95 uA
XM2    x2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42  L=1.6   nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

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
