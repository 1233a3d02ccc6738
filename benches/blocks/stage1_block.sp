* ------------------------------------------------------------------------------
* stage1_block.sp   stage 1 with bench-driven digit inputs
* ------------------------------------------------------------------------------
* The same leaves and nets as stage1.spice, except that the residue cell's a and b
* are ports, so a bench can set d1 = -1, which force_en cannot. The comparators
* stay on the held gates as loads and their outputs go nowhere.
.subckt stage1_block vdd vss inp inn outp outn phi phib lat en a b fen fhi t0 t1 t2 t3 t4
+ vbn vbp vcp vcn vcpl vcnw vbd

* ---- sample-and-hold --------------------------------------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn vss                      sh_core
Xout    vdd vss inp inn dp dn ip in vbp vcp vcn                   sh_out

* ---- comparators, loads only ------------------------------------------------------
Xcmpa   vdd vss gp gn vcn vbn vss lat qa qab                      comparator
Xcmpb   vdd vss gn gp vcn vbn vss lat qbb qb                      comparator

* ---- residue with trim ------------------------------------------------------------
Xres    vdd vss ip in a b en fen fhi outp outn vbd vcpl vcnw      residue
Xtrim   vdd vss ip in vcpl outp outn t0 t1 t2 t3 t4               trim_dac
.ends stage1_block
