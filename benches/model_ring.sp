* arkquadpll model bench, ring against VI and VP in one band
* ------------------------------------------------------------------------------------------------------------
* model_ring.sp  Ring frequency, ICTL and the VP path over VI
* ------------------------------------------------------------------------------------------------------------
* benches/model.py puts the corner's header and cells ahead of this body, and the VI, VP and band code sources,
* the preset of the ring, div2 and the latch detector and the analysis after it. One run steps through the bands.

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
.option rshunt=1e8 gmin=1e-9 itl1=1000
* The default solver stays here, because KLU's operating point failed at tt (CCM = 0) and, band by band, at -40 C.
* gminsteps stays at ngspice's default, as on the power deck (design failure notes, section 44).

* supplies and control levels
Vdd    vdd   0 {vdd}
Vpd    pd    0 0
Vccm   ccm   0 {vdd*ccm}

* bias and ring
xbias  vdd 0 pd 0 ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco

* ICTL runs into a copy of the pump's input diode and mirror gate. The whole idle pump gives the same
* frequencies and ICTL within 0.01 % at a third more run time.
Victl  ictl ictlp 0
Nctlda ictlp ictlp nctldm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nctldb nctldm ictlp 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Nctlma vdd ictlp nctlmm 0 nmos_lvt l=21n nfin=8 $ stacked as the pump's copy
Nctlmb nctlmm ictlp 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack

* divider and its load
* Each of the eight buffers loads div2 with its input pair's gates (16 fins a side), placed here without the rest
* of the buffer, as on the ring bench. The whole buffers and their loads cost about a third of the run time and
* add nothing to the ring's own load. Their power is measured in the power run.
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
Nlip1   0 ip 0 0 nmos_lvt l=21n nfin=16  $ buf0 input gate
Nlip2   0 ip 0 0 nmos_lvt l=21n nfin=16  $ buf180 input gate
Nlip3   0 ip 0 0 nmos_lvt l=21n nfin=16  $ buffb input gate
Nlip4   0 ip 0 0 nmos_lvt l=21n nfin=16  $ bufdi input gate
Nlin1   0 in 0 0 nmos_lvt l=21n nfin=16  $ buf0 input gate
Nlin2   0 in 0 0 nmos_lvt l=21n nfin=16  $ buf180 input gate
Nlin3   0 in 0 0 nmos_lvt l=21n nfin=16  $ buffb input gate
Nlin4   0 in 0 0 nmos_lvt l=21n nfin=16  $ bufdi input gate
Nlqp1   0 qp 0 0 nmos_lvt l=21n nfin=16  $ buf90 input gate
Nlqp2   0 qp 0 0 nmos_lvt l=21n nfin=16  $ buf270 input gate
Nlqp3   0 qp 0 0 nmos_lvt l=21n nfin=16  $ bufdum input gate
Nlqp4   0 qp 0 0 nmos_lvt l=21n nfin=16  $ bufdq input gate
Nlqn1   0 qn 0 0 nmos_lvt l=21n nfin=16  $ buf90 input gate
Nlqn2   0 qn 0 0 nmos_lvt l=21n nfin=16  $ buf270 input gate
Nlqn3   0 qn 0 0 nmos_lvt l=21n nfin=16  $ bufdum input gate
Nlqn4   0 qn 0 0 nmos_lvt l=21n nfin=16  $ bufdq input gate

* wire loads as in the top level
Cw_ckp  ckp   0 {cwire}
Cw_ckn  ckn   0 {cwire}
Cw_ip   ip    0 {4*cwire}
Cw_in   in    0 {4*cwire}
Cw_qp   qp    0 {4*cwire}
Cw_qn   qn    0 {4*cwire}
Cw_ictl ictlp 0 {cwire}
