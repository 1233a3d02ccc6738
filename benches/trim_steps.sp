Stage-1 DAC jump at every trim code, settled, for the trim steps
* ------------------------------------------------------------------------------
* trim_steps.sp   stage-1 jump over the 32 trim codes
* ------------------------------------------------------------------------------
* No device bypass: a step is a few tenths of a percent of the jump, which bypass
* can move (design failure 26).
.option klu bypass=0

* ---- supply and reference -----------------------------------------------------------
Vvdd    vdd   0     {vdd}
Iref    0     iref  20u
* bench reference source impedance
Rref    iref  0     100meg
Xbias   vdd 0 iref vbn vbp vcp vcn vcpl vcnw vbd                  bias

* ---- trim code ------------------------------------------------------------------------
* v(code) is swept over the integers 0 to 31 and split into logic levels.
Vcode   code  0     0
Bt0     t0    0     v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
Bt1     t1    0     v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
Bt2     t2    0     v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
Bt3     t3    0     v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
Bt4     t4    0     v = {vdd} * floor(v(code) / 16 + 0.01)

* ---- forced digit, d1 = +1 first -----------------------------------------------------
Ven     en    0     {vdd}
Vfen    fen   0     0
Vfhi    fhi   0     0
Va      a     0     {vdd}
Vb      b     0     {vdd}

* ---- S/H output copies, 80 uA a side --------------------------------------------------
Isp     ip    0     80u
Rsp     ip    0     1meg
Isn     in    0     80u
Rsn     in    0     1meg

* ---- residue cell and trim DAC --------------------------------------------------------
Xres    vdd 0 ip in a b en fen fhi o1p o1n vbd vcpl vcnw          residue
Xtrim   vdd 0 ip in vcpl o1p o1n t0 t1 t2 t3 t4                   trim_dac

* ---- stage 2 input, tracking ----------------------------------------------------------
Vsensep o1p   i2p   0
Vsensen o1n   i2n   0
Vph2    ph2   0     {vdd}
Vph2b   ph2b  0     0
X2core  i2p i2n g2p g2n d2p d2n ph2 ph2b vcn 0                    sh_core
X2out   vdd 0 i2p i2n d2p d2n vdd vdd vbp vcp vcn                 sh_out

.control
set num_threads=1
save vsensep#branch vsensen#branch

* d1 = +1, then d1 = -1
dc vcode 0 31 1
let plus = 1e6 * (vsensep#branch - vsensen#branch)
alter va dc = 0
alter vb dc = 0
dc vcode 0 31 1
let minus = 1e6 * (vsensep#branch - vsensen#branch)

* jump and its steps in nominal steps of 0.25 % of the code-16 jump
let jump = (minus - dc1.plus) / 2
let nominal = 0.0025 * jump[16]
let steps = (jump[1,31] - jump[0,30]) / nominal
let min_step = vecmin(steps)
let max_step = vecmax(steps)
let jump_16_ua = jump[16]
let span_pct = 100 * (jump[31] - jump[0]) / jump[16]
echo "jump_16_ua = $&jump_16_ua"
echo "span_pct = $&span_pct"
echo "min_step = $&min_step"
echo "max_step = $&max_step"
set wr_singlescale
set wr_vecnames
wrdata trim_steps.data jump
quit
.endc
.end
