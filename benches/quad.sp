* arkquadpll quad bench, one seed's whole clock chain at 2.4 GHz
* ------------------------------------------------------------------------------------------------------------
* quad.sp  Bias, ring, div2, phase buffers and samplers of one seed
* ------------------------------------------------------------------------------------------------------------
* benches/quad.py puts the corner's header and the seed's cells ahead of this body and runs the transient.
* Every instance names its own copy of its cell, which carries that instance's threshold offsets.

.param code=8 vin=0.33 dp=0.40 dn=0.35

* Latch and divider nodes float at DC. KLU at the 2 ps step was checked against the default solver at 1 ps at
* ss, the bench's only corner, on four seeds in both modes (design failure notes, 37.2).
.option rshunt=1e9 klu

* supplies and control levels
Vdd    vdd   0 {vdd}
Vdds   vdds  0 {vdd}
Vpd    pd    0 0
Vb0    b0    0 {vdd*(code-2*floor(code/2))}
Vb1    b1    0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2    0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3    0 {vdd*floor(code/8)}
Vccm   ccm   0 {vdd*ccm}
Vvi    vi    0 {vin}
Vdp    datap 0 {dp}
Vdn    datan 0 {dn}

* bias, filter parts on VP and VMID, ring and divide-by-2
xbias   vdd 0 pd 0 ibv ibp ibd ibb vmid bias_xbias
Rp      vp   vmid {rp}
Cp      vp   vmid {cp}
Cm      vmid 0    {cm}
xvco    vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco_xvco
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2_xdiv2

* ICTL into the pump's input diode
Nictla ictl ictl nictlm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictl 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack

* phase buffers
xbuf0   vdd 0 ip in ibb ck0   cml2cmos_xbuf0
xbuf180 vdd 0 in ip ibb ck180 cml2cmos_xbuf180
xbuf90  vdd 0 qp qn ibb ck90  cml2cmos_xbuf90
xbuf270 vdd 0 qn qp ibb ck270 cml2cmos_xbuf270
xbuffb  vdd 0 ip in ibb ckfb  cml2cmos_xbuffb
xbufdum vdd 0 qp qn ibb ckdum cml2cmos_xbufdum
xbufdi  vdd 0 in ip ibb ckdi  cml2cmos_xbufdi
xbufdq  vdd 0 qn qp ibb ckdq  cml2cmos_xbufdq

* lane samplers, four on each phase
xs0a     vdds 0 ck0   datap datan s0ap    s0an    sampler_xs0a
xs0b     vdds 0 ck0   datap datan s0bp    s0bn    sampler_xs0b
xs0c     vdds 0 ck0   datap datan s0cp    s0cn    sampler_xs0c
xs0d     vdds 0 ck0   datap datan s0dp    s0dn    sampler_xs0d
xs90a    vdds 0 ck90  datap datan s90ap   s90an   sampler_xs90a
xs90b    vdds 0 ck90  datap datan s90bp   s90bn   sampler_xs90b
xs90c    vdds 0 ck90  datap datan s90cp   s90cn   sampler_xs90c
xs90d    vdds 0 ck90  datap datan s90dp   s90dn   sampler_xs90d
xs180a   vdds 0 ck180 datap datan s180ap  s180an  sampler_xs180a
xs180b   vdds 0 ck180 datap datan s180bp  s180bn  sampler_xs180b
xs180c   vdds 0 ck180 datap datan s180cp  s180cn  sampler_xs180c
xs180d   vdds 0 ck180 datap datan s180dp  s180dn  sampler_xs180d
xs270a   vdds 0 ck270 datap datan s270ap  s270an  sampler_xs270a
xs270b   vdds 0 ck270 datap datan s270bp  s270bn  sampler_xs270b
xs270c   vdds 0 ck270 datap datan s270cp  s270cn  sampler_xs270c
xs270d   vdds 0 ck270 datap datan s270dp  s270dn  sampler_xs270d

* wire loads as in the top level
Cw_ibv   ibv   0 {cwire}
Cw_ibp   ibp   0 {cwire}
Cw_ibd   ibd   0 {cwire}
Cw_ibb   ibb   0 {6*cwire}
Cw_vmid  vmid  0 {3*cwire}
Cw_vp    vp    0 {cwire}
Cw_vi    vi    0 {cwire}
Cw_ictl  ictl  0 {cwire}
Cw_ckp   ckp   0 {cwire}
Cw_ckn   ckn   0 {cwire}
Cw_ip    ip    0 {4*cwire}
Cw_in    in    0 {4*cwire}
Cw_qp    qp    0 {4*cwire}
Cw_qn    qn    0 {4*cwire}
Cw_ck0   ck0   0 {10*cwire}
Cw_ck90  ck90  0 {10*cwire}
Cw_ck180 ck180 0 {10*cwire}
Cw_ck270 ck270 0 {10*cwire}
Cw_ckdum ckdum 0 {cwire+1.1f}
Cw_ckdi  ckdi  0 {cwire+1.1f}
Cw_ckdq  ckdq  0 {cwire+1.1f}

* CKFB carries the top level's own equivalent of the divide-by-7/8 clock input, as CKDUM does.
Cw_ckfb  ckfb  0 {cwire+1.1f}

* control levels, lane data and sampler outputs
Cw_pd      pd      0 {cwire}
Cw_b0      b0      0 {cwire}
Cw_b1      b1      0 {cwire}
Cw_b2      b2      0 {cwire}
Cw_b3      b3      0 {cwire}
Cw_ccm     ccm     0 {cwire}
Cw_datap   datap   0 {cwire}
Cw_datan   datan   0 {cwire}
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
