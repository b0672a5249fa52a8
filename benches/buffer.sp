buffer testbench
* ------------------------------------------------------------------------------------------------------------
* buffer.sp  Phase buffers from div2 into four samplers each
* ------------------------------------------------------------------------------------------------------------
.param fin=4.8g tper={1/fin} rsrc=200 steps=100 cycles=24
.param tedge={0.21*tper} dpv=0.40 dnv=0.35

* The latches' source nodes float on off devices at the operating point, and without a shunt the solver fails
* there at ff and at -40 C.
* KLU gives the same edges within 0.3 ps as the default solver, at about three quarters of the run time.
.option rshunt=1e9 klu

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
* The buffers have their own supply, and the samplers sit on the lanes' supply as in the IP.
Vdd     vdd    0 {vdd}
Vddb    vddb   0 {vdd}
Vdds    vdds   0 {vdd}
Vccm    ccm    0 {ccm*vdd}
Vsteps  nsteps 0 {steps}
Rsteps  nsteps 0 1k
Vtstop  ntstop 0 {cycles*tper*1e9}
Rtstop  ntstop 0 1k
Vtper   ntper  0 {tper*1e12}
Rtper   ntper  0 1k
Iref    vdd    ibd 10u
Nref1   ibd    ibd  ibds 0 nmos_lvt l=21n nfin=2  $ matched to the bias cell's IBD diode, two-high
Nref2   ibds   ibd  0    0 nmos_lvt l=21n nfin=2  $ lower half of the stack
Ibb     vddb   ibb 10u
Nrefb1  ibb    ibb  ibbs 0 nmos_lvt l=21n nfin=2  $ matched to the bias cell's IBB diode, two-high
Nrefb2  ibbs   ibb  0    0 nmos_lvt l=21n nfin=2  $ lower half of the stack

* ------------------------------------------------------------------------------------------------------------
* Ring nodes and a copy of the vco output stage
* ------------------------------------------------------------------------------------------------------------
* Ring nodes swing rail to rail with 20 to 80 % edges of 0.12 to 0.13 of the period, as on the divider bench.
Vp4     srcp   0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Vn4     srcn   0 pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rp4     srcp   p4 {rsrc}
Rn4     srcn   n4 {rsrc}
Cw_p4   p4     0 {cwire}
Cw_n4   n4     0 {cwire}
Nbufp1_p4 bp4  p4  vdd vdd pmos_lvt l=21n nfin=8   $ matched to the vco's Nbufp1_p4
Nbufn1_p4 bp4  p4  0   0   nmos_lvt l=21n nfin=8   $ matched to the vco's Nbufn1_p4
Nbufp2_p4 ckp  bp4 vdd vdd pmos_lvt l=21n nfin=16  $ matched to the vco's Nbufp2_p4
Nbufn2_p4 ckp  bp4 0   0   nmos_lvt l=21n nfin=16  $ matched to the vco's Nbufn2_p4
Nbufp1_n4 bn4  n4  vdd vdd pmos_lvt l=21n nfin=8   $ matched to the vco's Nbufp1_n4
Nbufn1_n4 bn4  n4  0   0   nmos_lvt l=21n nfin=8   $ matched to the vco's Nbufn1_n4
Nbufp2_n4 ckn  bn4 vdd vdd pmos_lvt l=21n nfin=16  $ matched to the vco's Nbufp2_n4
Nbufn2_n4 ckn  bn4 0   0   nmos_lvt l=21n nfin=16  $ matched to the vco's Nbufn2_n4
Nxcp_p4   bn4  bp4 vdd vdd pmos_lvt l=21n nfin=1  $ matched to the vco's Nxcp_p4
Nxcn_p4   bn4  bp4 0   0   nmos_lvt l=21n nfin=1  $ matched to the vco's Nxcn_p4
Nxcp_n4   bp4  bn4 vdd vdd pmos_lvt l=21n nfin=1  $ matched to the vco's Nxcp_n4
Nxcn_n4   bp4  bn4 0   0   nmos_lvt l=21n nfin=1  $ matched to the vco's Nxcn_n4
Cw_bp4  bp4    0 {cwire}
Cw_bn4  bn4    0 {cwire}
Cw_ckp  ckp    0 {cwire}
Cw_ckn  ckn    0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* div2 as the driver
* ------------------------------------------------------------------------------------------------------------
Xdiv    vdd 0 ckp ckn ccm ibd ip in qp qn div2
Cw_ip   ip     0 {4*cwire}
Cw_in   in     0 {4*cwire}
Cw_qp   qp     0 {4*cwire}
Cw_qn   qn     0 {4*cwire}

* The benches' one preset of div2 (architecture, section 2, rule 7), QP high. CKN is high until the first
* clock edge, so the slave is transparent and the master holds; the master is preset in the matching state
* (IP high) so that the slave keeps QP high and div2 does not regenerate from its symmetric point.
.ic v(qp)={vdd} v(qn)=0.3 v(ip)={vdd} v(in)=0.3

* ------------------------------------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------------------------------------
Xbuf0   vddb 0 ip in ibb ck0   cml2cmos
Xbuf180 vddb 0 in ip ibb ck180 cml2cmos
Xbuf90  vddb 0 qp qn ibb ck90  cml2cmos
Xbuf270 vddb 0 qn qp ibb ck270 cml2cmos
Xbuffb  vddb 0 ip in ibb ckfb  cml2cmos
Xbufdum vddb 0 qp qn ibb ckdum cml2cmos
Xbufdi  vddb 0 in ip ibb ckdi  cml2cmos
Xbufdq  vddb 0 qn qp ibb ckdq  cml2cmos
Cw_ck0    ck0   0 {10*cwire}
Cw_ck180  ck180 0 {10*cwire}
Cw_ck90   ck90  0 {10*cwire}
Cw_ck270  ck270 0 {10*cwire}
Cw_ckfb   ckfb  0 {cwire+1.1f}
Cw_ckdum  ckdum 0 {cwire+1.1f}
Cw_ckdi   ckdi  0 {cwire+1.1f}
Cw_ckdq   ckdq  0 {cwire+1.1f}

* ------------------------------------------------------------------------------------------------------------
* Samplers, four on each phase
* ------------------------------------------------------------------------------------------------------------
Vdp     dp     0 {dpv}
Vdn     dn     0 {dnv}
Xs0a    vdds 0 ck0   dp dn s0ap   s0an   sampler
Xs0b    vdds 0 ck0   dp dn s0bp   s0bn   sampler
Xs0c    vdds 0 ck0   dp dn s0cp   s0cn   sampler
Xs0d    vdds 0 ck0   dp dn s0dp   s0dn   sampler
Xs90a   vdds 0 ck90  dp dn s90ap  s90an  sampler
Xs90b   vdds 0 ck90  dp dn s90bp  s90bn  sampler
Xs90c   vdds 0 ck90  dp dn s90cp  s90cn  sampler
Xs90d   vdds 0 ck90  dp dn s90dp  s90dn  sampler
Xs180a  vdds 0 ck180 dp dn s180ap s180an sampler
Xs180b  vdds 0 ck180 dp dn s180bp s180bn sampler
Xs180c  vdds 0 ck180 dp dn s180cp s180cn sampler
Xs180d  vdds 0 ck180 dp dn s180dp s180dn sampler
Xs270a  vdds 0 ck270 dp dn s270ap s270an sampler
Xs270b  vdds 0 ck270 dp dn s270bp s270bn sampler
Xs270c  vdds 0 ck270 dp dn s270cp s270cn sampler
Xs270d  vdds 0 ck270 dp dn s270dp s270dn sampler

.control
set noaskquit
op
setplot const
let nsteps = op1.v(nsteps)
let tstop  = op1.v(ntstop) * 1e-9
let tper   = op1.v(ntper) * 1e-12

* At 50 steps an input cycle the run aborts at ff with a time step too small near the first edges, so the
* bench takes 100. The step is also kept just off a divisor of the input period, because time points that land
* on the source breakpoints can abort a run.
let tmax   = 0.99 * tper / nsteps
tran $&tmax $&tstop 0 $&tmax
rusage time

* input swing and buffer supply over the last four output cycles
let tfrom = tstop - 8 * tper
meas tran vhigh max v(ip) from=$&tfrom to=$&tstop
meas tran vlow  min v(ip) from=$&tfrom to=$&tstop
meas tran ibuf  avg i(Vddb) from=$&tfrom to=$&tstop
let power_uw = -ibuf * 1e6 * v(vddb)[length(time) - 1] / 6
echo "vhigh_in_v = $&vhigh"
echo "vlow_in_v = $&vlow"
echo "power_each_uw = $&power_uw"

set wr_singlescale
wrdata buffer_wave.txt v(ck0) v(ck90) v(ck180) v(ck270)
.endc

.end
