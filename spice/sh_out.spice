* ----------------------------------------------------------------------------
* sh_out.spice
* Sample-and-hold bias sources and output cascodes
* ----------------------------------------------------------------------------

.subckt sh_out vdd vss inp inn dp dn outp outn vbp vcp vcn

* ---------------------------------------------------------------- Ie sources
* 20 fingers of the vbp reference's 2 um at 4 uA each: 80 uA
XMsourcep  tailp vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 W=40 L=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
XMsourcen  tailn vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 W=40 L=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6

* L=0.35: Vsg near 1.3 V at ss -40 C leaves vcp 0.17 V above ground
XMcascp    inp   vcp    tailp vdd   sky130_fd_pr__pfet_01v8 W=16 L=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMcascn    inn   vcp    tailn vdd   sky130_fd_pr__pfet_01v8 W=16 L=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64

* ---------------------------------------------------------------- copy cascodes
* same as the diode cascodes, 4x the comparator copy cascodes
XMcopyp    outp  vcn    dp    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMcopyn    outn  vcn    dn    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- wiring
cw_tailp   tailp vss    1f    $ estimated wire load
cw_tailn   tailn vss    1f    $ estimated wire load
cw_outp    outp  vss    10f   $ estimated wire load
cw_outn    outn  vss    10f   $ estimated wire load

.ends sh_out
