* ------------------------------------------------------------------------------
* stage.spice   untrimmed 1.5-bit switched-current pipeline stage
* ------------------------------------------------------------------------------
.subckt stage vdd vss inp inn outp outn phi phib lat en a b vbn vbp vcp vcn vcpl vcnw vbd

* ---- sample-and-hold --------------------------------------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn vss                      sh_core
Xout    vdd vss inp inn dp dn ip in vbp vcp vcn                   sh_out

* ---- comparators at +16 and -16 uA ------------------------------------------------
Xcmpa   vdd vss gp gn vcn vbn vss lat a abar                      comparator
* inputs and outputs swapped: b is high above -16 uA
Xcmpb   vdd vss gn gp vcn vbn vss lat bbar b                      comparator

* ---- residue ----------------------------------------------------------------------
Xres    vdd vss ip in a b en vss vss outp outn vbd vcpl vcnw      residue
Xgain   vdd vss ip in vcpl outp outn                              trim_fixed
.ends stage
