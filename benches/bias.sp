bias testbench
* ------------------------------------------------------------------------------------------------------------
* bias.sp  Bias start-up, power-down current and VMID
* ------------------------------------------------------------------------------------------------------------
.param tstep=10p tstop=130n tpd=5n vmeter=0.35
* SETTLE falls 32 reference cycles of 300 MHz after PD, as the logic drives it
.param tbias=106.67n
.option rshunt=1e9

* ------------------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------------------
* The ramped copy starts from a supply that rises in 1 ns with PD low. The stepped copy starts powered down
* from its operating point, and PD falls at tpd.
Vramp   vdd_r  0 pwl(0 0 1n {vdd})
Vstep   vdd_s  0 {vdd}
Vpd     pd_s   0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
Vst_r   st_r   0 pwl(0 0 1n {vdd} {tbias} {vdd} {tbias+50p} 0)
Vst_s   st_s   0 pwl(0 {vdd} {tpd+tbias} {vdd} {tpd+tbias+50p} 0)
Vmeter  meter  0 {vmeter}
Vtstep  ntstep 0 {tstep*1e12}
Rtstep  ntstep 0 1k
Vtstop  ntstop 0 {tstop*1e9}
Rtstop  ntstop 0 1k

* ------------------------------------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------------------------------------
Xramp   vdd_r 0 0 st_r ibv_r ibp_r ibd_r ibb_r vmid_r bias
Xstep   vdd_s 0 pd_s st_s ibv_s ibp_s ibd_s ibb_s vmid_s bias

* ------------------------------------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------------------------------------
* Each output carries a two-high 2-fin copy of its diode, whose drain current is read at MV to MB, and the gates
* of the mirrors it feeds: 1 fin in the pump, 8 in div2 and 6 x 20 in the phase buffers. The ring's IBV mirrors
* stand in as two-high stacks of 600 fins in all. VMID carries the filter, with VI held so that its capacitor has
* a DC path.
.subckt biasload IBV IBP IBD IBB VMID METER VI MV MP MD MB
Nmv1  MV   IBV mvm 0 nmos_lvt l=21n nfin=2
Nmv2  mvm  IBV 0   0 nmos_lvt l=21n nfin=2
Nmp1  MP   IBP mpm 0 nmos_lvt l=21n nfin=2
Nmp2  mpm  IBP 0   0 nmos_lvt l=21n nfin=2
Nmd1  MD   IBD mdm 0 nmos_lvt l=21n nfin=2
Nmd2  mdm  IBD 0   0 nmos_lvt l=21n nfin=2
Nmb1  MB   IBB mbm 0 nmos_lvt l=21n nfin=2
Nmb2  mbm  IBB 0   0 nmos_lvt l=21n nfin=2
Nlv1  METER IBV lvm 0 nmos_lvt l=21n nfin=600
Nlv2  lvm  IBV 0   0 nmos_lvt l=21n nfin=600
Nlpa METER IBP nlpm 0 nmos_lvt l=21n nfin=1 $ stacked as the diode it stands for
Nlpb nlpm IBP 0 0 nmos_lvt l=21n nfin=1 $ lower half of the stack
Nlda METER IBD nldm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nldb nldm IBD 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Nlba METER IBB nlbm 0 nmos_lvt l=21n nfin=120 $ stacked as the diode it stands for
Nlbb nlbm IBB 0 0 nmos_lvt l=21n nfin=120 $ lower half of the stack
Xfilter VP VI VMID 0 filter
Cw_ibv  IBV  0 {cwire}
Cw_ibp  IBP  0 {cwire}
Cw_ibd  IBD  0 {cwire}
Cw_ibb  IBB  0 {6*cwire}
Cw_vmid VMID 0 {3*cwire}
.ends biasload

Vvi_r   vi_r   0 {vdd/2}
Vvi_s   vi_s   0 {vdd/2}
Xlr     ibv_r ibp_r ibd_r ibb_r vmid_r meter vi_r mv_r mp_r md_r mb_r biasload
Xls     ibv_s ibp_s ibd_s ibb_s vmid_s meter vi_s mv_s mp_s md_s mb_s biasload
Vmv_r   meter  mv_r 0
Vmp_r   meter  mp_r 0
Vmd_r   meter  md_r 0
Vmb_r   meter  mb_r 0
Vmv_s   meter  mv_s 0
Vmp_s   meter  mp_s 0
Vmd_s   meter  md_s 0
Vmb_s   meter  mb_s 0

.control
set noaskquit
op
setplot const
let tstop = op1.v(ntstop) * 1e-9

* The step is kept just off a divisor of the PD edge times, because time points that land on the source
* breakpoints abort the run with a time step too small.
let tstep = 0.99 * op1.v(ntstep) * 1e-12
tran $&tstep $&tstop 0 $&tstep
rusage time

* power-down current before PD falls
meas tran isup_pd avg i(Vstep) from=2n to=4.5n
let isup_pd_na = -isup_pd * 1e9
echo "isup_pd_na = $&isup_pd_na"

* running supply over the last 10 ns
let tfrom = tstop - 10n
meas tran isup avg i(Vramp) from=$&tfrom to=$&tstop
let power_uw = -isup * 1e6 * v(vdd_r)[length(time) - 1]
echo "power_uw = $&power_uw"

set wr_singlescale
wrdata bias_wave.txt v(pd_s) v(vmid_r) i(Vmv_r) i(Vmp_r) i(Vmd_r) i(Vmb_r) v(vmid_s) i(Vmv_s) i(Vmp_s) i(Vmd_s) i(Vmb_s)
.endc

.end
