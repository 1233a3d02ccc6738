* ------------------------------------------------------------------------------
* stage1.spice   first stage, with gain trim and forcing
* ------------------------------------------------------------------------------
.subckt stage1 vdd vss inp inn outp outn phi phib lat en a b fen fhi t0 t1 t2 t3 t4
+ vbn vbp vcp vcn vcpl vcnw vbd

* ---- sample-and-hold --------------------------------------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn vss                      sh_core
Xout    vdd vss inp inn dp dn ip in vbp vcp vcn                   sh_out

* ---- comparators at +16 and -16 uA ------------------------------------------------
Xcmpa   vdd vss gp gn vcn vbn vss lat a abar                      comparator
* inputs and outputs swapped: b is high above -16 uA
Xcmpb   vdd vss gn gp vcn vbn vss lat bbar b                      comparator

* ---- residue with trim ------------------------------------------------------------
Xres    vdd vss ip in a b en fen fhi outp outn vbd vcpl vcnw      residue
Xtrim   vdd vss ip in vcpl outp outn t0 t1 t2 t3 t4               trim_dac
.ends stage1
