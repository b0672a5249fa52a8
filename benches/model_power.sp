* arkquadpll model bench, block supply power at 2.4 GHz
* ------------------------------------------------------------------------------------------------------------
* model_power.sp  Supply current of the 2.4 GHz blocks, ratio 8
* ------------------------------------------------------------------------------------------------------------
* benches/model.py puts the corner's header and cells ahead of this body, and the band code, VI, the preset of
* the ring, div2 and the latch detector and the analysis after it. Each block has its own supply so that its current is read alone. The PFD and pump are read on the
* pump deck at 300 MHz, so div78 drives a copy of the PFD's input inverter here.

.param code=8 vin=0.35
.param dp=0.40 dn=0.35

.option rshunt=1e8 gmin=1e-9 itl1=1000
* The default solver stays here, because KLU's operating point failed at ss (125 C) and at ff (-40 C).
* gminsteps stays at ngspice's default, which steps gmin dynamically. gminsteps=50 selects spice3's stepping,
* which starts at 50 decades above gmin and failed here at every corner, and at ff the source stepping after it
* failed too (design failure notes, section 44).

* supplies, one a block
Vbias  vdd_bias  0 {vdd}
Vvco   vdd_vco   0 {vdd}
Vdiv2  vdd_div2  0 {vdd}
Vbuf   vdd_buf   0 {vdd}
Vdiv78 vdd_div78 0 {vdd}
Vsamp  vdd_samp  0 {vdd}
Vlevel vdd       0 {vdd}

* control levels
Vpd    pd    0 0
Vb0    b0    0 {vdd*(code-2*floor(code/2))}
Vb1    b1    0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2    0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3    0 {vdd*floor(code/8)}
Vmod   mod   0 {vdd}
Vccm   ccm   0 {vdd*ccm}
Vrstb  rstb  0 {vdd}
Vdp    datap 0 {dp}
Vdn    datan 0 {dn}

* bias, ring and divide-by-2
xbias  vdd_bias 0 pd 0 ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
Vvi    vi 0 {vin}
xvco   vdd_vco 0 vi vmid vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
xdiv2  vdd_div2 0 ckp ckn ccm ibd ip in qp qn div2

* phase buffers
xbuf0   vdd_buf 0 ip in ibb ck0   cml2cmos
xbuf180 vdd_buf 0 in ip ibb ck180 cml2cmos
xbuf90  vdd_buf 0 qp qn ibb ck90  cml2cmos
xbuf270 vdd_buf 0 qn qp ibb ck270 cml2cmos
xbuffb  vdd_buf 0 ip in ibb ckfb  cml2cmos
xbufdum vdd_buf 0 qp qn ibb ckdum cml2cmos
xbufdi  vdd_buf 0 in ip ibb ckdi  cml2cmos
xbufdq  vdd_buf 0 qn qp ibb ckdq  cml2cmos

* feedback divider into the PFD's input inverter
xdiv78 vdd_div78 0 ckfb mod rstb fb div78
Nfbn   fbb fb vss vss nmos_lvt l=21n nfin=1
Nfbp   fbb fb vdd vdd pmos_lvt l=21n nfin=1
Vss    vss 0 0
Cw_fbb fbb 0 {cwire}

* ICTL into the pump's diode
Nictla ictl ictl nictlm vss nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictl vss vss nmos_lvt l=21n nfin=8 $ lower half of the stack

* lane samplers, four on each phase
xs0a   vdd_samp 0 ck0   datap datan s0ap   s0an   sampler
xs0b   vdd_samp 0 ck0   datap datan s0bp   s0bn   sampler
xs0c   vdd_samp 0 ck0   datap datan s0cp   s0cn   sampler
xs0d   vdd_samp 0 ck0   datap datan s0dp   s0dn   sampler
xs90a  vdd_samp 0 ck90  datap datan s90ap  s90an  sampler
xs90b  vdd_samp 0 ck90  datap datan s90bp  s90bn  sampler
xs90c  vdd_samp 0 ck90  datap datan s90cp  s90cn  sampler
xs90d  vdd_samp 0 ck90  datap datan s90dp  s90dn  sampler
xs180a vdd_samp 0 ck180 datap datan s180ap s180an sampler
xs180b vdd_samp 0 ck180 datap datan s180bp s180bn sampler
xs180c vdd_samp 0 ck180 datap datan s180cp s180cn sampler
xs180d vdd_samp 0 ck180 datap datan s180dp s180dn sampler
xs270a vdd_samp 0 ck270 datap datan s270ap s270an sampler
xs270b vdd_samp 0 ck270 datap datan s270bp s270bn sampler
xs270c vdd_samp 0 ck270 datap datan s270cp s270cn sampler
xs270d vdd_samp 0 ck270 datap datan s270dp s270dn sampler

* wire loads as in the top level
Cw_ibv  ibv   0 {cwire}
Cw_ibp  ibp   0 {cwire}
Cw_ibd  ibd   0 {cwire}
Cw_ibb  ibb   0 {6*cwire}
Cw_vmid vmid  0 {3*cwire}
Cw_ictl ictl  0 {cwire}
Cw_ckp  ckp   0 {cwire}
Cw_ckn  ckn   0 {cwire}
Cw_ip   ip    0 {4*cwire}
Cw_in   in    0 {4*cwire}
Cw_qp   qp    0 {4*cwire}
Cw_qn   qn    0 {4*cwire}
Cw_ckfb ckfb  0 {cwire}
Cw_fb   fb    0 {cwire}
Cw_ck0   ck0   0 {10*cwire}
Cw_ck90  ck90  0 {10*cwire}
Cw_ck180 ck180 0 {10*cwire}
Cw_ck270 ck270 0 {10*cwire}
Cw_ckdum ckdum 0 {cwire+1.1f}
Cw_ckdi  ckdi  0 {cwire+1.1f}
Cw_ckdq  ckdq  0 {cwire+1.1f}

* sampler outputs
Cw_s0ap    s0ap    0 {cwire}
Cw_s0an    s0an    0 {cwire}
Cw_s0bp    s0bp    0 {cwire}
Cw_s0bn    s0bn    0 {cwire}
Cw_s0cp    s0cp    0 {cwire}
Cw_s0cn    s0cn    0 {cwire}
Cw_s0dp    s0dp    0 {cwire}
Cw_s0dn    s0dn    0 {cwire}
Cw_s90ap   s90ap   0 {cwire}
Cw_s90an   s90an   0 {cwire}
Cw_s90bp   s90bp   0 {cwire}
Cw_s90bn   s90bn   0 {cwire}
Cw_s90cp   s90cp   0 {cwire}
Cw_s90cn   s90cn   0 {cwire}
Cw_s90dp   s90dp   0 {cwire}
Cw_s90dn   s90dn   0 {cwire}
Cw_s180ap  s180ap  0 {cwire}
Cw_s180an  s180an  0 {cwire}
Cw_s180bp  s180bp  0 {cwire}
Cw_s180bn  s180bn  0 {cwire}
Cw_s180cp  s180cp  0 {cwire}
Cw_s180cn  s180cn  0 {cwire}
Cw_s180dp  s180dp  0 {cwire}
Cw_s180dn  s180dn  0 {cwire}
Cw_s270ap  s270ap  0 {cwire}
Cw_s270an  s270an  0 {cwire}
Cw_s270bp  s270bp  0 {cwire}
Cw_s270bn  s270bn  0 {cwire}
Cw_s270cp  s270cp  0 {cwire}
Cw_s270cn  s270cn  0 {cwire}
Cw_s270dp  s270dp  0 {cwire}
Cw_s270dn  s270dn  0 {cwire}
