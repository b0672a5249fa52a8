* arkquadpll preset search on the ring, loaded as in the loop
* ------------------------------------------------------------------------------------------------------------
* preset.sp  Ring frequency against band code and VI offset
* ------------------------------------------------------------------------------------------------------------
* benches/loop.py runs this body with the corner's header and cells to find the band code and VI that the
* loop starts from. VI is set as an offset from the bias cell's own VMID, so the loop can preset it exactly.
* benches/loop.py also starts the ring in a state of its running cycle, div2 in one of its two states and the
* latch detector low (architecture, section 2, rule 7).

.param code=8 dvi=0
* KLU and gear integration at a 2 ps step (benches/loop.py). Checked at each corner's band and VI over 32
* periods against the default solver with the trapezoidal rule at 1 ps: -0.033 % at tt, -0.067 % at ss and
* -0.014 % at ff (design failure notes, 36.5).
.option rshunt=1e9 klu method=gear

Vdd   vdd  0 {vdd}
Vpd   pd   0 0
Vb0   b0   0 {vdd*(code-2*floor(code/2))}
Vb1   b1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2   b2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3   b3   0 {vdd*floor(code/8)}
Vccm  ccm  0 {vdd}

xbias  vdd 0 pd 0 ibv ibp ibd ibb vmid bias
Voff   vi vmid {dvi}
Vvp    vp vmid 0
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
* pump's control current diode
Nictla ictl ictl nictlm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictl 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Cictl  ictl 0 {cwire}
xdiv2  vdd 0 ckp ckn ccm ibd ip in qp qn div2

* the loop's eight buffers on the divider
xbuf0   vdd 0 ip in ibb ck0   cml2cmos
xbuf180 vdd 0 in ip ibb ck180 cml2cmos
xbuf90  vdd 0 qp qn ibb ck90  cml2cmos
xbuf270 vdd 0 qn qp ibb ck270 cml2cmos
xbuffb  vdd 0 ip in ibb ckfb  cml2cmos
xbufdum vdd 0 qp qn ibb ckdum cml2cmos
xbufdi  vdd 0 in ip ibb ckdi  cml2cmos
xbufdq  vdd 0 qn qp ibb ckdq  cml2cmos

* Each buffer drives its next stage's clock gates, as in the loop. A buffer output left with wire alone
* switches within a fraction of a picosecond, and trapezoidal integration at a 4 ps step rings on it until a
* time step fails.
Nl0n    0   ck0   0   0   nmos_lvt l=21n nfin=24  $ four samplers' clock feet
Nl0p    vdd ck0   vdd vdd pmos_lvt l=21n nfin=16  $ four samplers' precharge gates
Nl90n   0   ck90  0   0   nmos_lvt l=21n nfin=24  $ four samplers' clock feet
Nl90p   vdd ck90  vdd vdd pmos_lvt l=21n nfin=16  $ four samplers' precharge gates
Nl180n  0   ck180 0   0   nmos_lvt l=21n nfin=24  $ four samplers' clock feet
Nl180p  vdd ck180 vdd vdd pmos_lvt l=21n nfin=16  $ four samplers' precharge gates
Nl270n  0   ck270 0   0   nmos_lvt l=21n nfin=24  $ four samplers' clock feet
Nl270p  vdd ck270 vdd vdd pmos_lvt l=21n nfin=16  $ four samplers' precharge gates
Nlfbn   0   ckfb  0   0   nmos_lvt l=21n nfin=12  $ div78's clocked NMOS fins
Nlfbp   vdd ckfb  vdd vdd pmos_lvt l=21n nfin=10  $ div78's clocked PMOS fins
Cl0   ck0   0 {10*cwire}
Cl90  ck90  0 {10*cwire}
Cl180 ck180 0 {10*cwire}
Cl270 ck270 0 {10*cwire}
Clfb  ckfb  0 {cwire}
Cldum ckdum 0 {cwire+1.1f}
Cldi  ckdi  0 {cwire+1.1f}
Cldq  ckdq  0 {cwire+1.1f}
Cmid  vmid  0 {10p*cscale}
