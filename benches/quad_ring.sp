* arkquadpll quad bench, one seed's ring over band and VI
* ------------------------------------------------------------------------------------------------------------
* quad_ring.sp  Ring frequency of one mismatch seed, every band
* ------------------------------------------------------------------------------------------------------------
* benches/quad.py puts the corner's header and the seed's cells ahead of this body and the band code and VI
* sources after it, then steps those sources between stops of the transient.

* Latch and divider nodes float at DC.
.option rshunt=1e9 klu

* supplies and control levels
Vdd    vdd  0 {vdd}
Vpd    pd   0 0
Vccm   ccm  0 {vdd*ccm}

* bias, filter parts on VP and VMID, ring
xbias  vdd 0 pd 0 ibv ibp ibd ibb vmid bias_xbias
Rp     vp   vmid {rp}
Cp     vp   vmid {cp}
Cm     vmid 0    {cm}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco_xvco

* ICTL into the pump's input diode
Nictla ictl ictl nictlm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictl 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack

* divider and its load
* Each of the eight buffers loads div2 with its input pair's gates (16 fins a side), as on the ring bench.
xdiv2  vdd 0 ckp ckn ccm ibd ip in qp qn div2_xdiv2
Nlip1  0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip2  0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip3  0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip4  0 ip 0 0 nmos_lvt l=21n nfin=16
Nlin1  0 in 0 0 nmos_lvt l=21n nfin=16
Nlin2  0 in 0 0 nmos_lvt l=21n nfin=16
Nlin3  0 in 0 0 nmos_lvt l=21n nfin=16
Nlin4  0 in 0 0 nmos_lvt l=21n nfin=16
Nlqp1  0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp2  0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp3  0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp4  0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqn1  0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn2  0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn3  0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn4  0 qn 0 0 nmos_lvt l=21n nfin=16

* wire loads as in the top level
Cw_ibv  ibv  0 {cwire}
Cw_ibd  ibd  0 {cwire}
Cw_vmid vmid 0 {3*cwire}
Cw_vp   vp   0 {cwire}
Cw_vi   vi   0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ckp  ckp  0 {cwire}
Cw_ckn  ckn  0 {cwire}
Cw_ip   ip   0 {4*cwire}
Cw_in   in   0 {4*cwire}
Cw_qp   qp   0 {4*cwire}
Cw_qn   qn   0 {4*cwire}
