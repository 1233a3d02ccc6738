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
XMcopyp    cp    vcn    dp    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMcopyn    cn    vcn    dn    vss   sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- upper cascodes
* These hold the copy cascode drains at the pin voltage, so the memory sees the
* I-V diode's drain voltage. Left on the next stage's input, 0.9 V above the
* pins at ff 125 C 1.89 V, the drains set the held gain to 1.0072.
* Twice the copy cascode's width: about 0.08 V of Vdsat at ss -40 C, under the
* residue diode at 0.84 V
XMupperp   outp  vup    cp    vss   sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
XMuppern   outn  vup    cn    vss   sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28

* ---------------------------------------------------------------- upper cascode gate
* one Ie finger into 1/20 of the I-V diode under 1/20 of an upper cascode
XMlinesrc  vup   vbp    vdd   vdd   sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlineup   vup   vup    vrd   vss   sky130_fd_pr__nfet_01v8_lvt W=2.4 L=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMlinedio  vrd   vrd    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.75 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ---------------------------------------------------------------- wiring
cw_tailp   tailp vss    1f    $ estimated wire load
cw_tailn   tailn vss    1f    $ estimated wire load
cw_outp    outp  vss    10f   $ estimated wire load
cw_outn    outn  vss    10f   $ estimated wire load
cw_cp      cp    vss    2f    $ estimated wire load
cw_cn      cn    vss    2f    $ estimated wire load
cw_vup     vup   vss    5f    $ estimated wire load

.ends sh_out
