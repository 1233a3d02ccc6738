Noise of a tracking stage at its memory gates and comparator loads, for the model
* ------------------------------------------------------------------------------
* model_noise.sp   .noise of the S/H and a comparator around the tracking op
* ------------------------------------------------------------------------------
* .noise needs an operating point, so this deck alone has a steady supply.
* KLU is left off, because it breaks .noise.
.include ${header}
.include ${netlist}
* No device bypass, as in every sign-off deck; the noise figures read the same
* with and without it at the three corners.
.option bypass=0

* ---- steady supply and reference ---------------------------------------------------------
Vvdd    vdd   0     {vdd}
Iref    0     iref  20u
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- tracking, latches in reset -----------------------------------------------------------
Vphi    phi   0     {vdd}
Vphib   phib  0     0
Vlat    lat   0     0

* ---- differential input, 1 Mohm || 0.5 pF on each pin ------------------------------------
Iin     inn   inp   dc 0 ac 1
Rinp    inp   0     1meg
Cinp    inp   0     0.5p
Rinn    inn   0     1meg
Cinn    inn   0     0.5p

* ---- S/H with its comparators, the copies into the supply ---------------------------------
Xcore   inp inn gp gn dp dn phi phib vcn 0                        sh_core
Xout    vdd 0 inp inn dp dn sop son vbp vcp vcn                   sh_out
Vheldp  vdd   sop   0
Vheldn  vdd   son   0
Xcmpa   vdd 0 gp gn vcn vbn 0 lat a abar                          comparator
Xcmpb   vdd 0 gn gp vcn vbn 0 lat bbar b                          comparator

* held differential current as a voltage, 1 V per A
Hheld   held  0     poly(2) Vheldp Vheldn 0 -1 1

.control
set num_threads=1
op
print -1e6*i(Vheldp) -1e6*i(Vheldn)
ac lin 1 1k 1k
let gain_held       = mag(v(held))
let gain_gate       = mag(v(gp) - v(gn))
let gain_comparator = mag(v(xcmpa.lp) - v(xcmpa.ln))
print gain_held gain_gate gain_comparator
noise v(gp, gn) Iin dec 10 1k 100g
setplot noise2
let gate_noise = onoise_total
print gate_noise
setplot ac1
noise v(xcmpa.lp, xcmpa.ln) Iin dec 10 1k 100g
setplot noise4
let comparator_noise = onoise_total
print comparator_noise
rusage all
quit
.endc
.end
