* ----------------------------------------------------------------------------
* clkgen.spice
* Non-overlapping phases and latch clocks from standard cells
* ----------------------------------------------------------------------------

.subckt clkgen vdd vss clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl

* ---------------------------------------------------------------- input buffer
Xinputb    clk       vss vss vdd vdd  clkb      sky130_fd_sc_hd__inv_2
Xinputt    clkb      vss vss vdd vdd  clkt      sky130_fd_sc_hd__inv_2

* logic clock
Xclkl      clkt      vss vss vdd vdd  clkl      sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------- non-overlap core
* The feedback taps the loaded phase outputs, so a phase rises only after
* the other one has really fallen. Three delay buffers set the gap.
Xcore1     clkb ph2late  vss vss vdd vdd  n1    sky130_fd_sc_hd__nor2_1
Xcore2     clkt ph1late  vss vss vdd vdd  n2    sky130_fd_sc_hd__nor2_1

Xgap1a     ph1       vss vss vdd vdd  ph1mid    sky130_fd_sc_hd__clkdlybuf4s50_1
Xgap1b     ph1mid    vss vss vdd vdd  ph1tail   sky130_fd_sc_hd__clkdlybuf4s50_1
Xgap1c     ph1tail   vss vss vdd vdd  ph1late   sky130_fd_sc_hd__clkdlybuf4s25_1
Xgap2a     ph2       vss vss vdd vdd  ph2mid    sky130_fd_sc_hd__clkdlybuf4s50_1
Xgap2b     ph2mid    vss vss vdd vdd  ph2tail   sky130_fd_sc_hd__clkdlybuf4s50_1
Xgap2c     ph2tail   vss vss vdd vdd  ph2late   sky130_fd_sc_hd__clkdlybuf4s25_1

* ---------------------------------------------------------------- phase 1 drivers
* The true and complement paths differ by one inverter. The weak
* cross-coupled pair pulls ph1low and ph1high together before the
* matched output inverters, so ph1 and ph1b switch at the same instant.
Xph1low    n1        vss vss vdd vdd  ph1low    sky130_fd_sc_hd__inv_2
Xph1mid    n1        vss vss vdd vdd  ph1inv    sky130_fd_sc_hd__inv_1
Xph1high   ph1inv    vss vss vdd vdd  ph1high   sky130_fd_sc_hd__inv_2
Xph1keepa  ph1low    vss vss vdd vdd  ph1high   sky130_fd_sc_hd__inv_1
Xph1keepb  ph1high   vss vss vdd vdd  ph1low    sky130_fd_sc_hd__inv_1
Xph1drive  ph1low    vss vss vdd vdd  ph1       sky130_fd_sc_hd__inv_4
Xph1bdrive ph1high   vss vss vdd vdd  ph1b      sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------- phase 2 drivers
Xph2low    n2        vss vss vdd vdd  ph2low    sky130_fd_sc_hd__inv_2
Xph2mid    n2        vss vss vdd vdd  ph2inv    sky130_fd_sc_hd__inv_1
Xph2high   ph2inv    vss vss vdd vdd  ph2high   sky130_fd_sc_hd__inv_2
Xph2keepa  ph2low    vss vss vdd vdd  ph2high   sky130_fd_sc_hd__inv_1
Xph2keepb  ph2high   vss vss vdd vdd  ph2low    sky130_fd_sc_hd__inv_1
Xph2drive  ph2low    vss vss vdd vdd  ph2       sky130_fd_sc_hd__inv_4
Xph2bdrive ph2high   vss vss vdd vdd  ph2b      sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------- latch clocks
* lat1 follows ph2 by one short delay buffer and falls with it
Xlat1late  ph2high   vss vss vdd vdd  lat1late  sky130_fd_sc_hd__clkdlybuf4s25_1
Xlat1gate  ph2high lat1late  vss vss vdd vdd  lat1pre  sky130_fd_sc_hd__and2_1
Xlat1drive lat1pre   vss vss vdd vdd  lat1      sky130_fd_sc_hd__buf_8

Xlat2late  ph1high   vss vss vdd vdd  lat2late  sky130_fd_sc_hd__clkdlybuf4s25_1
Xlat2gate  ph1high lat2late  vss vss vdd vdd  lat2pre  sky130_fd_sc_hd__and2_1
Xlat2drive lat2pre   vss vss vdd vdd  lat2      sky130_fd_sc_hd__buf_8

* ---------------------------------------------------------------- DAC enables
* eight more delay buffers after the latch tap, about 3.5 ns from the phase
Xdac1d1    lat1late  vss vss vdd vdd  dac1d1    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d2    dac1d1    vss vss vdd vdd  dac1d2    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d3    dac1d2    vss vss vdd vdd  dac1d3    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d4    dac1d3    vss vss vdd vdd  dac1d4    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d5    dac1d4    vss vss vdd vdd  dac1d5    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d6    dac1d5    vss vss vdd vdd  dac1d6    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d7    dac1d6    vss vss vdd vdd  dac1d7    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1d8    dac1d7    vss vss vdd vdd  dac1late  sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac1gate  ph2high dac1late  vss vss vdd vdd  dac1pre  sky130_fd_sc_hd__and2_1
Xdac1drive dac1pre   vss vss vdd vdd  dac1      sky130_fd_sc_hd__buf_4

Xdac2d1    lat2late  vss vss vdd vdd  dac2d1    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d2    dac2d1    vss vss vdd vdd  dac2d2    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d3    dac2d2    vss vss vdd vdd  dac2d3    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d4    dac2d3    vss vss vdd vdd  dac2d4    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d5    dac2d4    vss vss vdd vdd  dac2d5    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d6    dac2d5    vss vss vdd vdd  dac2d6    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d7    dac2d6    vss vss vdd vdd  dac2d7    sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2d8    dac2d7    vss vss vdd vdd  dac2late  sky130_fd_sc_hd__clkdlybuf4s50_1
Xdac2gate  ph1high dac2late  vss vss vdd vdd  dac2pre  sky130_fd_sc_hd__and2_1
Xdac2drive dac2pre   vss vss vdd vdd  dac2      sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- wire loads
* estimated wire loads
cw_ph1     ph1       vss  15f
cw_ph1b    ph1b      vss  15f
cw_ph2     ph2       vss  12f
cw_ph2b    ph2b      vss  12f
cw_lat1    lat1      vss  30f
cw_lat2    lat2      vss  20f
cw_dac1    dac1      vss  15f
cw_dac2    dac2      vss  12f
cw_clkl    clkl      vss  8f

.ends clkgen
