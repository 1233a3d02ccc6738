* ------------------------------------------------------------------------------
* flash.spice   2-bit flash after stage 4
* ------------------------------------------------------------------------------
.subckt flash vdd vss inp inn phi phib lat f1 f2 f3 vbn vbp vcp vcn

* ---- sample-and-hold --------------------------------------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn vss                      sh_core
* the residue copy has no next stage, so it runs into vdd to keep the memory devices saturated
Xout    vdd vss inp inn dp dn vdd vdd vbp vcp vcn                 sh_out

* ---- comparators at -32, 0 and +32 uA -----------------------------------------------
Xcmp3   vdd vss gp gn vcn vbn vbn lat f3 f3bar                    comparator
Xcmp2   vdd vss gp gn vcn vss vss lat f2 f2bar                    comparator
Xcmp1   vdd vss gn gp vcn vbn vbn lat f1bar f1                    comparator
.ends flash
