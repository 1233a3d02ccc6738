* ------------------------------------------------------------------------------
* adc.spice   6-bit current-input pipelined converter, top level
* ------------------------------------------------------------------------------
.subckt adc vdd vss inp inn iref clk t0 t1 t2 t3 t4 cal_en k0 k1 k2 force_en force_hi
+ s1a s1b s2a s2b s3a s3b s4a s4b f1 f2 f3 clkl

* ---- bias, clocks, calibration current -----------------------------------------------
Xbias   vdd vss iref vbn vbp vcp vcn vcpl vcnw vbd                bias
Xclk    vdd vss clk ph1 ph1b ph2 ph2b lat1 lat2 dac1 dac2 clkl    clkgen
Xcal    vdd vss inp vbp cal_en k0 k1 k2                           cal_dac

* ---- pipeline ------------------------------------------------------------------------
* stages 1 and 3 and the flash track in ph1, stages 2 and 4 in ph2
X1      vdd vss inp inn o1p o1n ph1 ph1b lat1 dac1 s1a s1b force_en force_hi t0 t1 t2 t3 t4
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage1
X2      vdd vss o1p o1n o2p o2n ph2 ph2b lat2 dac2 s2a s2b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
X3      vdd vss o2p o2n o3p o3n ph1 ph1b lat1 dac1 s3a s3b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
X4      vdd vss o3p o3n o4p o4n ph2 ph2b lat2 dac2 s4a s4b
+       vbn vbp vcp vcn vcpl vcnw vbd                             stage
Xf      vdd vss o4p o4n ph1 ph1b lat1 f1 f2 f3 vbn vbp vcp vcn    flash
.ends adc
