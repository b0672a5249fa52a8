bias band settle testbench
* ------------------------------------------------------------------------------------------------------------
* settle.sp  Band current against its final value after SETTLE
* ------------------------------------------------------------------------------------------------------------
.param tstep=10p tpd=5n vmeter=0.35
* SETTLE falls 32 reference cycles of 300 MHz after PD, as the logic drives it
.param tbias=106.67n
.param tstop={tpd+130n}
* Every device terminal on IBV takes V/rshunt through Rfilt, and at 1e9 the handful on it would move the band
* current by about 0.2 %. At 1e10 that falls to about 0.02 %, and the powered-down copy still finds its
* operating point at ff, where it does not at 1e11.
.option rshunt=1e10

* ------------------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------------------
* The ramped copy starts from a supply that rises in 1 ns with PD low. The stepped copy starts powered down
* from its operating point, and PD falls at tpd. The third copy holds SETTLE and PD low from its operating
* point, and its band current is the final value that the other two approach through Rfilt.
Vramp   vdd_r  0 pwl(0 0 1n {vdd})
Vstep   vdd_s  0 {vdd}
Vfinal  vdd_f  0 {vdd}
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
Xramp   vdd_r 0 0    st_r ibv_r ibp_r ibd_r ibb_r vmid_r bias
Xstep   vdd_s 0 pd_s st_s ibv_s ibp_s ibd_s ibb_s vmid_s bias
Xfinal  vdd_f 0 0    0    ibv_f ibp_f ibd_f ibb_f vmid_f bias

* ------------------------------------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------------------------------------
* The band current is read from a two-high 8-fin copy at the ring's density. The ring's IBV mirrors stand in
* as two-high stacks of 600 fins in all, and the other outputs carry their consumers' gates as in the bias
* bench.
.subckt bandload IBV IBP IBD IBB METER MB
Nmb1  MB    IBV mbm 0 nmos_lvt l=21n nfin=8
Nmb2  mbm   IBV 0   0 nmos_lvt l=21n nfin=8
Nlv1  METER IBV lvm 0 nmos_lvt l=21n nfin=600
Nlv2  lvm   IBV 0   0 nmos_lvt l=21n nfin=600
Nlpa METER IBP nlpm 0 nmos_lvt l=21n nfin=1 $ stacked as the diode it stands for
Nlpb nlpm IBP 0 0 nmos_lvt l=21n nfin=1 $ lower half of the stack
Nlda METER IBD nldm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nldb nldm IBD 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Nlba METER IBB nlbm 0 nmos_lvt l=21n nfin=120 $ stacked as the diode it stands for
Nlbb nlbm IBB 0 0 nmos_lvt l=21n nfin=120 $ lower half of the stack
Cw_ibv  IBV  0 {cwire}
Cw_ibp  IBP  0 {cwire}
Cw_ibd  IBD  0 {cwire}
Cw_ibb  IBB  0 {6*cwire}
.ends bandload

Xlr     ibv_r ibp_r ibd_r ibb_r meter mb_r bandload
Xls     ibv_s ibp_s ibd_s ibb_s meter mb_s bandload
Xlf     ibv_f ibp_f ibd_f ibb_f meter mb_f bandload
Vmb_r   meter  mb_r 0
Vmb_s   meter  mb_s 0
Vmb_f   meter  mb_f 0
Cvm_r   vmid_r 0 {10p*cscale}
Cvm_s   vmid_s 0 {10p*cscale}
Cvm_f   vmid_f 0 {10p*cscale}

.control
set noaskquit
op
setplot const
let tstop = op1.v(ntstop) * 1e-9

* The step is kept just off a divisor of the source breakpoints, because a time point on a breakpoint aborts
* the run with a time step too small.
let tstep = 0.99 * op1.v(ntstep) * 1e-12
tran $&tstep $&tstop 0 $&tstep
rusage time

set wr_singlescale
wrdata settle_wave.txt v(pd_s) i(Vmb_r) i(Vmb_s) i(Vmb_f)
.endc

.end
