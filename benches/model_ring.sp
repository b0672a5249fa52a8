* arkquadpll model bench, ring against VI and VP in one band
* ------------------------------------------------------------------------------------------------------------
* model_ring.sp  Ring frequency, ICTL and VP gain over VI
* ------------------------------------------------------------------------------------------------------------
* benches/model.py puts the corner's header and cells ahead of this body, and the VI and VP sources, the band
* code and the analysis after it.

.param code=8

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
.option rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50

* supplies and control levels
Vdd    vdd   0 {vdd}
Vpd    pd    0 0
Vb0    b0    0 {vdd*(code-2*floor(code/2))}
Vb1    b1    0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2    0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3    0 {vdd*floor(code/8)}
Vccm   ccm   0 {vdd*ccm}

* bias and ring
xbias  vdd 0 pd ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco

* ICTL runs into a copy of the pump's input diode and mirror gate. The whole idle pump gives the same
* frequencies and ICTL within 0.01 % at a third more run time.
Victl  ictl ictlp 0
Nctld  ictlp ictlp 0 0 nmos_lvt l=42n nfin=8
Nctlm  vdd   ictlp 0 0 nmos_lvt l=42n nfin=8

* divider and its six buffers
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
xbuf0   vdd 0 ip in ibb ck0   cml2cmos
xbuf180 vdd 0 in ip ibb ck180 cml2cmos
xbuf90  vdd 0 qp qn ibb ck90  cml2cmos
xbuf270 vdd 0 qn qp ibb ck270 cml2cmos
xbuffb  vdd 0 ip in ibb ckfb  cml2cmos
xbufdum vdd 0 qp qn ibb ckdum cml2cmos

* Each buffer drives its next stage's clock gates, as in the top level. A buffer output left with wire alone
* switches within a fraction of a picosecond, and trapezoidal integration at a 3 ps step rings on it until a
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

* wire loads as in the top level
Cw_ckp  ckp   0 {cwire}
Cw_ckn  ckn   0 {cwire}
Cw_ip   ip    0 {3*cwire}
Cw_in   in    0 {3*cwire}
Cw_qp   qp    0 {3*cwire}
Cw_qn   qn    0 {3*cwire}
Cw_ictl ictlp 0 {cwire}
Cl0     ck0   0 {10*cwire}
Cl90    ck90  0 {10*cwire}
Cl180   ck180 0 {10*cwire}
Cl270   ck270 0 {10*cwire}
Clfb    ckfb  0 {cwire}
Cldum   ckdum 0 {cwire+1.1f}
