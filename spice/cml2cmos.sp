* ---------------------------------------------------------------------------
* cml2cmos.sp  CML to full-swing CMOS clock buffer
* ---------------------------------------------------------------------------
.subckt cml2cmos VDD VSS INP INN IBB OUT


* tail mirror
* At 0.45 V input common mode the stack's top sits near 80 mV and the stack
* leaves saturation, so it carries well under its 400 uA copy. Both pairs
* still switch fully.
Ntail1    tail  IBB  tailm VSS nmos_lvt l=21n nfin=80 $ 40x the IBB diode stack, 200 uA a pair
Ntail2    tailm IBB  VSS   VSS nmos_lvt l=21n nfin=80 $ lower half of the stack

* input pairs
* Each input drives one diode side and one output side, so INP and INN load
* div2 alike whichever way a buffer is wired.
Ninpa     mira  INP  tail  VSS nmos_lvt l=21n nfin=4  $ light load on div2, steers fully on 0.1 V
Ninna     ampa  INN  tail  VSS nmos_lvt l=21n nfin=4  $ matched to Ninpa
Ninnb     mirb  INN  tail  VSS nmos_lvt l=21n nfin=4  $ matched to Ninpa
Ninpb     ampb  INP  tail  VSS nmos_lvt l=21n nfin=4  $ matched to Ninpa

* mirror loads
Npda      mira  mira VDD   VDD pmos_lvt l=21n nfin=12 $ twice the earlier 6 fins for matching
Npma      ampa  mira VDD   VDD pmos_lvt l=21n nfin=12 $ matched to Npda
Npdb      mirb  mirb VDD   VDD pmos_lvt l=21n nfin=12 $ matched to Npda
Npmb      ampb  mirb VDD   VDD pmos_lvt l=21n nfin=12 $ matched to Npda

* first inverters
Npinva    mida  ampa VDD   VDD pmos_lvt l=21n nfin=8  $ skewed up, evens rise and fall delay
Ninva     mida  ampa VSS   VSS nmos_lvt l=21n nfin=6  $ twice the earlier 3 fins for matching
Npinvb    midb  ampb VDD   VDD pmos_lvt l=21n nfin=8  $ matched to Npinva
Ninvb     midb  ampb VSS   VSS nmos_lvt l=21n nfin=6  $ matched to Ninva

* cross coupling
Npxa      mida  midb VDD   VDD pmos_lvt l=21n nfin=2  $ weak, lets the B side share the edge
Nnxa      mida  midb VSS   VSS nmos_lvt l=21n nfin=2  $ weak, lets the B side share the edge
Npxb      midb  mida VDD   VDD pmos_lvt l=21n nfin=2  $ matched to Npxa
Nnxb      midb  mida VSS   VSS nmos_lvt l=21n nfin=2  $ matched to Nnxa

* output inverter
Npout     OUT   mida VDD   VDD pmos_lvt l=21n nfin=12 $ four samplers and 2 fF of wire
Nnout     OUT   mida VSS   VSS nmos_lvt l=21n nfin=12 $ four samplers and 2 fF of wire

* local wire
Cw_tail  tail  VSS {cwire}
Cw_tailm tailm VSS {cwire}
Cw_mira  mira  VSS {cwire}
Cw_mirb  mirb  VSS {cwire}
Cw_ampa  ampa  VSS {cwire}
Cw_ampb  ampb  VSS {cwire}
Cw_mida  mida  VSS {cwire}
Cw_midb  midb  VSS {cwire}
.ends cml2cmos
