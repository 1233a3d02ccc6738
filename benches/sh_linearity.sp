sh_linearity: stage-1 sample-and-hold output against its input
* ----------------------------------------------------------------------------
* sh_linearity.sp
* Held output of the stage-1 S/H over 33 levels
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
Vsupply    vdd   0      PWL(0 0 100n {vdd})

* ---------------------------------------------------------------- bias
* 20 uA reference as a Norton source
Iref       0     iref   pwl(0 0 100n 20u)
Rref       iref  0      100Meg
Xbias      vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd          bias

* ---------------------------------------------------------------- clocks
* phi high 1.5 to 23.5 ns of each period, phib its complement
Vphi       phis  0      PULSE(0 {vdd} 100.5n 1n 1n 22n 50n)
Rphi       phis  phi    50
Vphib      phibs 0      PULSE({vdd} 0 100.5n 1n 1n 22n 50n)
Rphib      phibs phib   50

* ---------------------------------------------------------------- input staircase
* The first level waits 300 ns for the bias lines to settle after the supply ramp.
* v(stair) is the differential input in uA. Each level holds from 30 ns into
* one period to 30 ns into the next, so the S/H tracks it once and the input
* moves again while that sample is held.
Vstair     stair 0      PWL(
+ 0n -64      480n -64    481n -60    530n -60    531n -56    580n -56
+ 581n -52    630n -52    631n -48    680n -48    681n -44    730n -44
+ 731n -40    780n -40    781n -36    830n -36    831n -32    880n -32
+ 881n -28    930n -28    931n -24    980n -24    981n -20    1030n -20
+ 1031n -16    1080n -16    1081n -12    1130n -12    1131n -8     1180n -8
+ 1181n -4     1230n -4     1231n 0      1280n 0      1281n 4      1330n 4
+ 1331n 8     1380n 8     1381n 12    1430n 12    1431n 16    1480n 16
+ 1481n 20    1530n 20    1531n 24    1580n 24    1581n 28    1630n 28
+ 1631n 32    1680n 32    1681n 36    1730n 36    1731n 40    1780n 40
+ 1781n 44    1830n 44    1831n 48    1880n 48    1881n 52    1930n 52
+ 1931n 56    1980n 56    1981n 60    2030n 60    2031n 64 )

* Norton sources, +i/2 into inp and -i/2 into inn
Ginp       0     inp    stair 0     0.5u
Rinp       inp   0      1Meg
Cinp       inp   0      0.5p
Ginn       inn   0      stair 0     0.5u
Rinn       inn   0      1Meg
Cinn       inn   0      0.5p

* ---------------------------------------------------------------- device under test
Xcore      inp inn gp gn dp dn phi phib vcn 0                sh_core
Xout       vdd 0 inp inn dp dn outp outn vbp vcp vcn         sh_out

* ---------------------------------------------------------------- residue input stand-in
Vsensep    loadp outp   0
Vsensen    loadn outn   0
XMloadp    loadp loadp  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMloadn    loadn loadn  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* ---------------------------------------------------------------- comparator input stand-ins
* comparator a
XMcopyap   cadp  gp     0     0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcopyan   cadn  gn     0     0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcascap   calp  vcn    cadp  0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcascan   caln  vcn    cadn  0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMloadap   calp  calp   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMloadan   caln  caln   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* comparator b
XMcopybp   cbdp  gp     0     0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcopybn   cbdn  gn     0     0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcascbp   cblp  vcn    cbdp  0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMcascbn   cbln  vcn    cbdn  0     sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMloadbp   cblp  cblp   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMloadbn   cbln  cbln   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---------------------------------------------------------------- analysis
.option reltol=1e-4

.control
save v(stair) i(Vsensep) i(Vsensen)
tran 0.1n 2100n 0 0.2n
let input_ua  = v(stair)
let output_ua = 1e6 * (i(Vsensep) - i(Vsensen))
set wr_singlescale
set wr_vecnames
wrdata sh_linearity.data input_ua output_ua
.endc

.end
