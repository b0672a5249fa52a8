* arkquadpll open-loop phase kick, one PFD error against none
* ------------------------------------------------------------------------------------------------------------
* kick.sp  Ring phase after one reference phase error, loop open
* ------------------------------------------------------------------------------------------------------------
* benches/kick.py puts the corner's header and cells ahead of this body, and the band code, initial control
* voltages, the preset of the ring, div2 and the latch detector, REF and FB sources and the analysis after it.

.param code=8

* Flip-flop and latch nodes float at DC, so the operating point needs a path to ground.
* KLU gives the same edges within 0.3 ps as the default solver, at about three quarters of the run time.
.option rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50 klu

* supplies and control levels
Vdd    vdd   0 {vdd}
Vpd    pd    0 0
Vb0    b0    0 {vdd*(code-2*floor(code/2))}
Vb1    b1    0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2    0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3    0 {vdd*floor(code/8)}
Vccm   ccm   0 {vdd}
Vhold0 hold0 0 0
Vhold1 hold1 0 0
Vgear  gear  0 0

* reference and feedback through their source impedance
Rref   refsrc ref 200
Rfb    fbsrc  fb  200

* bias, detector, pumps and filter as in the top level
* The two pump outputs reach the filter through zero-volt sources, so their currents can be read.
xbias   vdd 0 pd 0 ibv ibp ibd ibb vmid bias
xpfd    vdd 0 ref fb up upb dn dnb pfd
xpump   vdd 0 up upb dn dnb gear hold0 hold1 ictl ibp vmid vpo vio pump
Vmp     vpo vp 0
Vmi     vio vi 0
xfilter vp vi vmid 0 filter

* ring, divide-by-2 and its eight buffers as the ring's load
xvco    vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
xbuf0   vdd 0 ip in ibb ck0   cml2cmos
xbuf180 vdd 0 in ip ibb ck180 cml2cmos
xbuf90  vdd 0 qp qn ibb ck90  cml2cmos
xbuf270 vdd 0 qn qp ibb ck270 cml2cmos
xbuffb  vdd 0 ip in ibb ckfb  cml2cmos
xbufdum vdd 0 qp qn ibb ckdum cml2cmos
xbufdi  vdd 0 in ip ibb ckdi  cml2cmos
xbufdq  vdd 0 qn qp ibb ckdq  cml2cmos

* wire loads as in the top level
Cw_ibv  ibv   0 {cwire}
Cw_ibp  ibp   0 {cwire}
Cw_ibd  ibd   0 {cwire}
Cw_ibb  ibb   0 {6*cwire}
Cw_vmid vmid  0 {3*cwire}
Cw_up   up    0 {cwire}
Cw_upb  upb   0 {cwire}
Cw_dn   dn    0 {cwire}
Cw_dnb  dnb   0 {cwire}
Cw_vp   vp    0 {cwire}
Cw_vi   vi    0 {cwire}
Cw_ictl ictl  0 {cwire}
Cw_ckp  ckp   0 {cwire}
Cw_ckn  ckn   0 {cwire}
Cw_ip   ip    0 {4*cwire}
Cw_in   in    0 {4*cwire}
Cw_qp   qp    0 {4*cwire}
Cw_qn   qn    0 {4*cwire}
Cw_fb   fb    0 {cwire}
Cw_ref  ref   0 {cwire}
Cl0     ck0   0 {10*cwire}
Cl90    ck90  0 {10*cwire}
Cl180   ck180 0 {10*cwire}
Cl270   ck270 0 {10*cwire}
Clfb    ckfb  0 {cwire+1.1f}
Cldum   ckdum 0 {cwire+1.1f}
Cldi    ckdi  0 {cwire+1.1f}
Cldq    ckdq  0 {cwire+1.1f}
