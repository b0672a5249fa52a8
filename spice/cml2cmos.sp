* ---------------------------------------------------------------------------
* cml2cmos.sp  CML to full-swing CMOS clock buffer
* ---------------------------------------------------------------------------
.subckt cml2cmos VDD VSS INP INN IBB OUT


* tail mirror
* At 0.45 V input common mode the stack's top sits near 80 mV and the stack
* leaves saturation, so it carries about 65 uA at tt instead of 100 uA. The
* pair still switches fully.
Ntail1    tail  IBB  tailm VSS nmos_lvt l=21n nfin=20 $ 10x the IBB diode stack, 100 uA
Ntail2    tailm IBB  VSS   VSS nmos_lvt l=21n nfin=20 $ lower half of the stack

* input pair
Ninp      mir  INP  tail VSS nmos_lvt l=21n nfin=4  $ light load on div2, steers fully on 0.1 V
Ninn      amp  INN  tail VSS nmos_lvt l=21n nfin=4  $ matched to Ninp

* mirror load
Npdiode   mir  mir  VDD  VDD pmos_lvt l=21n nfin=6  $ 1:1 so amp slews equally both ways
Npmirror  amp  mir  VDD  VDD pmos_lvt l=21n nfin=6  $ matched to Npdiode

* output inverters
Npinv1    mid  amp  VDD  VDD pmos_lvt l=21n nfin=4  $ skewed up, evens rise and fall delay
Ninv1     mid  amp  VSS  VSS nmos_lvt l=21n nfin=3  $ fanout about 4 from amp
Npinv2    OUT  mid  VDD  VDD pmos_lvt l=21n nfin=12 $ four samplers and 2 fF of wire
Ninv2     OUT  mid  VSS  VSS nmos_lvt l=21n nfin=12 $ four samplers and 2 fF of wire

* local wire
Cw_tail  tail  VSS {cwire}
Cw_tailm tailm VSS {cwire}
Cw_mir  mir  VSS {cwire}
Cw_amp  amp  VSS {cwire}
Cw_mid  mid  VSS {cwire}
.ends cml2cmos
