* ------------------------------------------------------------------------------
* bias.spice   reference mirrors and cascode gate lines
* ------------------------------------------------------------------------------
.subckt bias vdd vss iref vbn vbp vcp vcn vcpl vcnw vbd

* ---- reference and DAC-unit line ----------------------------------------------
* iref (20 uA into the pin) sets full scale. The diode is five 2.5 um fingers and
* each residue DAC unit four of the same, so the 4:5 ratio holds at every corner.
* A W=5 unit against a W=6.25 diode read 1.9 % low (design failure 22).
XMN0   iref  iref  vss   vss   sky130_fd_pr__nfet_01v8      W=12.5 L=10   nf=5  ad=3.63  as=3.63  pd=30.8  ps=30.8
* about 20 kohm with the MIM on vbd: filters the line, carries no DC
XR0    iref  vbd   vss   sky130_fd_pr__res_high_po_0p35  L=3.5

* ---- 20 uA legs -------------------------------------------------------------------
XMN1   vbp   vbd   vss   vss   sky130_fd_pr__nfet_01v8      W=12.5 L=10   nf=5  ad=3.63  as=3.63  pd=30.8  ps=30.8
XMN2   vcp   vbd   vss   vss   sky130_fd_pr__nfet_01v8      W=12.5 L=10   nf=5  ad=3.63  as=3.63  pd=30.8  ps=30.8
XMN3   vcpl  vbd   vss   vss   sky130_fd_pr__nfet_01v8      W=12.5 L=10   nf=5  ad=3.63  as=3.63  pd=30.8  ps=30.8

* ---- PMOS lines ----------------------------------------------------------------
* 2 um fingers at 4 uA each: Vov near 0.3 V, so a cascoded Ie source fits over the input diode at ss
XMP1   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=10   L=1    nf=5  ad=2.9   as=2.9   pd=12.9  ps=12.9
* weak diode, W/L 2: about 0.3 V across a source under its cascode
XMP2   vcp   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=2    L=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* weak lvt diode: about 0.35 V across the residue mirror devices at tt, and the
* diode-side cascode still saturated at ss 125 C 1.71 V
XMP3   vcpl  vcpl  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=3    L=1.2   nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- NMOS lines ----------------------------------------------------------------
XMP4   vcn   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=10   L=1    nf=5  ad=2.9   as=2.9   pd=12.9  ps=12.9
* quarter replica of the S/H lvt cascodes over 0.3 V of poly, so diode and copy
* drains sit near 0.3 V at every corner
XMN4   vcn   vcn   cny   vss   sky130_fd_pr__nfet_01v8_lvt  W=6    L=0.5  nf=2  ad=1.74  as=1.74  pd=13.2  ps=13.2
XR4    cny   vss   vss   sky130_fd_pr__res_high_po_0p35  L=13
XMP5   vbn   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=10   L=1    nf=5  ad=2.9   as=2.9   pd=12.9  ps=12.9
* vbn: 20 uA in this device, the unit for threshold sinks
XMN5   vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMP6   vcnw  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      W=10   L=1    nf=5  ad=2.9   as=2.9   pd=12.9  ps=12.9
* weak diode: about 0.2 V under the common-mode sink cascodes, which sit on 0.5 V at ff 125 C
XMN6   vcnw  vcnw  vss   vss   sky130_fd_pr__nfet_01v8      W=1    L=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- line decoupling -----------------------------------------------------------
XC1    vcp   vdd   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC2    vcpl  vdd   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC3    vcn   vss   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC4    vbd   vss   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC5    vbp   vdd   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC6    vbn   vss   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
XC7    vcnw  vss   sky130_fd_pr__cap_mim_m3_1  W=8  L=8
.ends bias
