* ----------------------------------------------------------------------------
* comparator.spice
* Latched current comparator with threshold sinks
* ----------------------------------------------------------------------------

.subckt comparator vdd vss gp gn vcn vth1 vth2 latch q qb

* ---------------------------------------------------------------- input copies
* 14.4 um2 each for offset: a copy's offset referred to the held current is
* (gm/Id) Ie dVth, set by its area alone. At L=1.5 the current ratio to the
* L=0.75 memory device is higher than W/L gives, so W/L=6.4 carries about 1/4.
XMcopyp    dp    gp     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=9.6 L=1.5 nf=4 ad=2.78 as=2.78 pd=21.52 ps=21.52
XMcopyn    dn    gn     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=9.6 L=1.5 nf=4 ad=2.78 as=2.78 pd=21.52 ps=21.52

* cascodes
* 3 um fingers: Vov about 0.1 V at 24 uA, drain free to drop to 0.8 V at ss
XMcascp    lp    vcn    dp    vss   sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcascn    ln    vcn    dn    vss   sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ---------------------------------------------------------------- threshold sinks
* Each sink is five W=2.4 L=1 devices in series on vbn. Body effect in the
* upper devices takes 17% off a plain 1/5 copy of the W=2 reference, so the
* width is raised to land on 4 uA (3.9 to 4.2 uA over corners).
XMsink1a   ln    vth1   s1a   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink1b   s1a   vth1   s1b   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink1c   s1b   vth1   s1c   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink1d   s1c   vth1   s1d   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink1e   s1d   vth1   vss   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38

XMsink2a   ln    vth2   s2a   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink2b   s2a   vth2   s2b   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink2c   s2b   vth2   s2c   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink2d   s2c   vth2   s2d   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMsink2e   s2d   vth2   vss   vss   sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38

* ---------------------------------------------------------------- I-V loads
* lvt, W/L=12: Vsg about 0.9 V at ss -40 C keeps the cascodes saturated.
* A load's dVth adds gm dVth to one side, so 48 um2 each.
XMloadp    lp    lp     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMloadn    ln    ln     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* kickback capacitors
* About 0.2 pF each. Without them the latch kickback (0.15 V dip, several
* mV differential) outweighed a 1 uA input at the load nodes.
XMkickp    vdd   lp     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMkickn    vdd   ln     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* ---------------------------------------------------------------- StrongARM latch
* tail off while latch is low
XMtail     tail  latch  vss   vss   sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* lvt input pair: the load nodes sit near 0.8 V at ss -40 C. 32 um2 each,
* since 1 mV at the gates is about 0.5 uA at the S/H level.
XMinputp   xa    lp     tail  vss   sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMinputn   xb    ln     tail  vss   sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64

* cross-coupled pair
XMlatchna  outa  outb   xa    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchnb  outb  outa   xb    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchpa  outa  outb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatchpb  outb  outa   vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
XMresetoa  outa  latch  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresetob  outb  latch  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresetxa  xa    latch  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresetxb  xb    latch  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- output buffers
* Buffer both latch outputs before the SR latch. The SR latch gate
* capacitance depends on the stored state and would load the two latch
* outputs unequally, in favour of the previous decision.
XMbufan1   outan outa   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMbufap1   outan outa   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufan2   seta  outan  vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufap2   seta  outan  vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMbufbn1   outbn outb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMbufbp1   outbn outb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufbn2   setb  outbn  vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufbp2   setb  outbn  vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- NAND SR latch
* q = nand(setb, qb)
XMnandqp1  q     setb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandqp2  q     qb     vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandqn1  q     setb   nq    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandqn2  nq    qb     vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* qb = nand(seta, q)
XMnandbp1  qb    seta   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandbp2  qb    q      vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandbn1  qb    seta   nqb   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnandbn2  nqb   q      vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire loads
* estimated wire loads
cw_q       q     vss    5f
cw_qb      qb    vss    5f

.ends comparator
