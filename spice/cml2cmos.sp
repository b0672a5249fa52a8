* ---------------------------------------------------------------------------
* cml2cmos.sp  CML to full-swing CMOS clock buffer
* ---------------------------------------------------------------------------
.subckt cml2cmos VDD VSS INP INN IBB OUT


* tail mirror
* At 0.45 V input common mode the stack's top sits near 80 mV and the stack
* leaves saturation, so it carries about 260 uA at tt instead of 400 uA. The
* pair still switches fully.
Ntail1    tail  IBB  tailm VSS nmos_lvt l=21n nfin=80 $ 40x the IBB diode stack, 400 uA
Ntail2    tailm IBB  VSS   VSS nmos_lvt l=21n nfin=80 $ lower half of the stack

* input pair
* The pair's offset is read against div2's output slope, and its gates and
* kickback load div2, so the pair grows only with div2's own drive.
Ninp      mir  INP  tail VSS nmos_lvt l=21n nfin=16  $ 3.8 mV sigma, a quarter of div2's sense fins
Ninn      amp  INN  tail VSS nmos_lvt l=21n nfin=16  $ matched to Ninp

* mirror load
Npdiode   mir  mir  VDD  VDD pmos_lvt l=21n nfin=24  $ 1:1 so amp slews equally both ways, pair's density
Npmirror  amp  mir  VDD  VDD pmos_lvt l=21n nfin=24  $ matched to Npdiode

* output inverters
Npinv1    mid  amp  VDD  VDD pmos_lvt l=21n nfin=16  $ skewed up, evens rise and fall delay
Ninv1     mid  amp  VSS  VSS nmos_lvt l=21n nfin=12  $ threshold offset read at amp's slope, 4x for matching
Npinv2    OUT  mid  VDD  VDD pmos_lvt l=21n nfin=16 $ four samplers and 2 fF of wire
Ninv2     OUT  mid  VSS  VSS nmos_lvt l=21n nfin=16 $ four samplers and 2 fF of wire

* local wire
Cw_tail  tail  VSS {cwire}
Cw_tailm tailm VSS {cwire}
Cw_mir  mir  VSS {cwire}
Cw_amp  amp  VSS {cwire}
Cw_mid  mid  VSS {cwire}
.ends cml2cmos
