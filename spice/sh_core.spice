* ----------------------------------------------------------------------------
* sh_core.spice
* Differential current memory with half-size dummy switches
* ----------------------------------------------------------------------------

.subckt sh_core inp inn gp gn dp dn phi phib vcn vss

* ---------------------------------------------------------------- I-V diodes
* 8 fingers of 3 um: Vgs - Vth about 0.15 V at 112 uA (tt)
XMdiodep   xp    inp    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMdioden   xn    inn    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* Each diode sees its drain through a cascode matched to the copy cascodes on
* vcn, so diode and memory drains move together with the signal. A plain diode
* with a fixed copy drain loses about 2% of gain to output conductance.
XMcascodep inp   vcn    xp    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMcascoden inn   vcn    xn    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- memory pair
* matched to the diodes, 4x the comparator copies
XMmemoryp  dp    gp     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMmemoryn  dn    gn     vss   vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.75 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- sampling switches
* 1 um: about 2 kohm at ss -40 C 1.71 V with the source at 0.7 V, tau < 0.5 ns
XMswitchp  inp   phi    gp    vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitchn  inn   phi    gn    vss   sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-size dummies
* 0.52 um rather than 0.5 um: the switch leaves slightly more than half of its
* channel charge on the memory gate, which costs 0.1% of gain at exactly half.
* Drive it from the complement of its own switch phase.
XMdummyp   gp    phib   gp    vss   sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15 nf=1 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMdummyn   gn    phib   gn    vss   sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15 nf=1 ad=0.151 as=0.151 pd=1.62 ps=1.62

.ends sh_core
