* ------------------------------------------------------------------------------
* residue.spice   DAC, subtraction and gain-2 residue mirror
* ------------------------------------------------------------------------------
.subckt residue vdd vss ip in a b en fen fhi outp outn vbd vcpl vcnw

* ---- gain-2 mirror, p side --------------------------------------------------------
* lvt and 1 um fingers: Vsg under 0.9 V at ss, and exact 25:48:25 finger ratios
XMPDp  xp    ip    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=25   L=0.5  nf=25  ad=7.25   as=7.25   pd=64.5   ps=64.5
* Cascodes at L=0.7, twice the mirror width. At L=0.35 their drain-induced
* barrier lowering set the diode and output drains apart and the gain moved by
* 3.6 % over corners (design failure 23).
XMPCp  ip    vcpl  xp    vdd   sky130_fd_pr__pfet_01v8_lvt  W=100   L=0.7  nf=100  ad=29   as=29   pd=258   ps=258
* 1.92 of the diode, the trim DAC adds 0 to 0.155 (code 16 makes 2.00)
XMPOp  yp    ip    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=48   L=0.5  nf=48  ad=13.9   as=13.9   pd=123.8  ps=123.8
XMPOCp outp  vcpl  yp    vdd   sky130_fd_pr__pfet_01v8_lvt  W=192   L=0.7  nf=192  ad=55.68   as=55.68   pd=495.4   ps=495.4
* replica, half the nominal gain
XMPRp  zp    ip    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=25   L=0.5  nf=25  ad=7.25   as=7.25   pd=64.5   ps=64.5
XMPRCp cm    vcpl  zp    vdd   sky130_fd_pr__pfet_01v8_lvt  W=100   L=0.7  nf=100  ad=29   as=29   pd=258   ps=258

* ---- gain-2 mirror, n side --------------------------------------------------------
XMPDn  xn    in    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=25   L=0.5  nf=25  ad=7.25   as=7.25   pd=64.5   ps=64.5
XMPCn  in    vcpl  xn    vdd   sky130_fd_pr__pfet_01v8_lvt  W=100   L=0.7  nf=100  ad=29   as=29   pd=258   ps=258
XMPOn  yn    in    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=48   L=0.5  nf=48  ad=13.9   as=13.9   pd=123.8  ps=123.8
XMPOCn outn  vcpl  yn    vdd   sky130_fd_pr__pfet_01v8_lvt  W=192   L=0.7  nf=192  ad=55.68   as=55.68   pd=495.4   ps=495.4
XMPRn  zn    in    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=25   L=0.5  nf=25  ad=7.25   as=7.25   pd=64.5   ps=64.5
XMPRCn cm    vcpl  zn    vdd   sky130_fd_pr__pfet_01v8_lvt  W=100   L=0.7  nf=100  ad=29   as=29   pd=258   ps=258

* ---- common-mode return ------------------------------------------------------------
* Cascoded on vcnw: the sinks see the next stage's diode voltages, which move with
* the signal, so a bare sink would add a gain error. Each sink carries both
* replica currents, about 180 uA, so it is drawn wide enough to stay saturated.
XMNR   cr    cm    vss   vss   sky130_fd_pr__nfet_01v8      W=48   L=1    nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6
XMNRC  cm    vcnw  cr    vss   sky130_fd_pr__nfet_01v8      W=48   L=0.5  nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6
XMNSp  sp    cm    vss   vss   sky130_fd_pr__nfet_01v8      W=48   L=1    nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6
XMNSCp outp  vcnw  sp    vss   sky130_fd_pr__nfet_01v8      W=48   L=0.5  nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6
XMNSn  sn    cm    vss   vss   sky130_fd_pr__nfet_01v8      W=48   L=1    nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6
XMNSCn outn  vcnw  sn    vss   sky130_fd_pr__nfet_01v8      W=48   L=0.5  nf=8   ad=13.92  as=13.92  pd=52.6   ps=52.6

* ---- DAC units ------------------------------------------------------------------------
* Two 16 uA units, one on each side at d = 0, so both jumps are 16 uA x (Gp + Gn).
* Four fingers of the reference diode's 2.5 um finger each, at L = 10. Their drains
* sit within 0.15 V of the diode's at every corner (0.1 % at 0.16 %/100 mV), so no
* cascode is needed.
XMDA   ua    vbd   vss   vss   sky130_fd_pr__nfet_01v8      W=10   L=10   nf=4   ad=2.9    as=2.9    pd=24.6   ps=24.6
XMDB   ub    vbd   vss   vss   sky130_fd_pr__nfet_01v8      W=10   L=10   nf=4   ad=2.9    as=2.9    pd=24.6   ps=24.6
* NMOS lvt switches: a PMOS switch with its body at vdd is off at ss -40 C, where
* the mirror inputs sit near 0.85 V. W=2 keeps the unit drains near the diode's.
* unit A to n for d = +1, else p
XSAp   ip    dplusb  ua  vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XSAn   in    dplus   ua  vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit B to p for d = -1, else n
XSBn   in    dminusb ub  vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XSBp   ip    dminus  ub  vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- steering logic -------------------------------------------------------------------
* dplus = en & (fen ? fhi : a),  dminus = en & !fen & !b
XIf    fen    fenb    vdd vss  gate_inv
XIb    b      bb      vdd vss  gate_inv
* AOI22 gives selb = !((fen & fhi) | (fenb & a))
XMA1   selb  fen   na1   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMA2   na1   fhi   vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMA3   selb  fenb  na2   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMA4   na2   a     vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1   ad=0.12   as=0.12   pd=1.42   ps=1.42
XMA5   pa1   fen   vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMA6   pa1   fhi   vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMA7   selb  fenb  pa1   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XMA8   selb  a     pa1   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1   ad=0.24   as=0.24   pd=2.26   ps=2.26
XIs    selb   sel     vdd vss  gate_inv
XNp    en sel  dplusb   vdd vss  gate_nand2
XIp    dplusb dplus   vdd vss  gate_inv
XNm    en fenb bb dminusb  vdd vss  gate_nand3
XIm    dminusb dminus vdd vss  gate_inv

* ---- wire loads ----------------------------------------------------------------------
* estimated wire load
Cwip   ip    vss  20f
* estimated wire load
Cwin   in    vss  20f
* estimated wire load
Cwop   outp  vss  30f
* estimated wire load
Cwon   outn  vss  30f
.ends residue
