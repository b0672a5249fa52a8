buffer bench: cml2cmos into four lane samplers
* ---------------------------------------------------------------------------
* buffer.sp  Phase buffer driving four samplers
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/cml2cmos.sp
.include ../spice/sampler.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param fclk=2.4g tper={1/fclk} tedge=30p
.param vcm=0.45 vswing=0.15 rsrc={200*rscale}
.param dpv=0.40 dnv=0.35

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vdds  vdds 0 {vdd}
Iref  vdd  ibb 10u
Nref  ibb  ibb 0 0 nmos_lvt l=42n nfin=2

* ---------------------------------------------------------------------------
* CML clock from the divider
* ---------------------------------------------------------------------------
Vinp  srcp 0 pulse({vcm-vswing} {vcm+vswing} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vinn  srcn 0 pulse({vcm+vswing} {vcm-vswing} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rinp  srcp inp {rsrc}
Rinn  srcn inn {rsrc}
Cinp  inp  0 {cwire*cscale}
Cinn  inn  0 {cwire*cscale}
Ediff vid  0 inp inn 1

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------
Xbuf  vdd 0 inp inn ibb ck cml2cmos
Cwire ck  0 {2f*cscale}

Vdp   dp 0 {dpv}
Vdn   dn 0 {dnv}
Xs1   vdds 0 ck dp dn op1 on1 sampler
Xs2   vdds 0 ck dp dn op2 on2 sampler
Xs3   vdds 0 ck dp dn op3 on3 sampler
Xs4   vdds 0 ck dp dn op4 on4 sampler
Eres1 res1 0 op1 on1 1
Eres2 res2 0 op2 on2 1
Eres3 res3 0 op3 on3 1
Eres4 res4 0 op4 on4 1

.tran 1p 6n

* ---------------------------------------------------------------------------
* Measurements, cycles 10 and 11 after start-up
* ---------------------------------------------------------------------------
.meas tran tper_out  TRIG v(ck) VAL={vdd/2} RISE=10 TARG v(ck) VAL={vdd/2} RISE=11
.meas tran thigh     TRIG v(ck) VAL={vdd/2} RISE=10 TARG v(ck) VAL={vdd/2} FALL=10
.meas tran duty_pct  PARAM='100*thigh/tper_out'
.meas tran tdr       TRIG v(vid) VAL=0 RISE=10 TARG v(ck) VAL={vdd/2} RISE=10
.meas tran tdf       TRIG v(vid) VAL=0 FALL=10 TARG v(ck) VAL={vdd/2} FALL=10
.meas tran delay_ps  PARAM='tdr*1e12'
.meas tran fdelay_ps PARAM='tdf*1e12'
.meas tran trise     TRIG v(ck) VAL={0.2*vdd} RISE=10 TARG v(ck) VAL={0.8*vdd} RISE=10
.meas tran tfall     TRIG v(ck) VAL={0.8*vdd} FALL=10 TARG v(ck) VAL={0.2*vdd} FALL=10
.meas tran trise_ps  PARAM='trise*1e12'
.meas tran tfall_ps  PARAM='tfall*1e12'
.meas tran ckmin     MIN v(ck) FROM=4n TO=6n
.meas tran ckmax     MAX v(ck) FROM=4n TO=6n

* supply current over four whole periods
.meas tran ibuf      AVG i(Vdd)  FROM={2*tper} TO={6*tper}
.meas tran ibuf_ua   PARAM='-1e6*ibuf'
.meas tran isamp     AVG i(Vdds) FROM={2*tper} TO={6*tper}
.meas tran isamp_ua  PARAM='-1e6*isamp'

* input charge over each pin's rising half period, as a capacitance
.meas tran qinp      INTEG i(Vinp) FROM={10*tper} TO={10.5*tper}
.meas tran qinn      INTEG i(Vinn) FROM={10.5*tper} TO={11*tper}
.meas tran cinp_ff   PARAM='1e15*abs(qinp)/(2*vswing)'
.meas tran cinn_ff   PARAM='1e15*abs(qinn)/(2*vswing)'

* sampler decisions as CK falls, regeneration time, precharge level
.meas tran res1      FIND v(res1) WHEN v(ck)={vdd/2} FALL=10
.meas tran res2      FIND v(res2) WHEN v(ck)={vdd/2} FALL=10
.meas tran res3      FIND v(res3) WHEN v(ck)={vdd/2} FALL=10
.meas tran res4      FIND v(res4) WHEN v(ck)={vdd/2} FALL=10
.meas tran res1_mv   PARAM='1e3*res1'
.meas tran res2_mv   PARAM='1e3*res2'
.meas tran res3_mv   PARAM='1e3*res3'
.meas tran res4_mv   PARAM='1e3*res4'
.meas tran resmin_mv PARAM='1e3*min(min(res1,res2),min(res3,res4))'
.meas tran tres      TRIG v(ck) VAL={vdd/2} RISE=10 TARG v(on1) VAL={vdd/2} FALL=10
.meas tran tres_ps   PARAM='tres*1e12'
.meas tran oppre_v   FIND v(op1) WHEN v(ck)={vdd/2} RISE=11

.end
