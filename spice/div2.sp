* ---------------------------------------------------------------------------
* div2.sp  Tail-less SCL divide-by-2 with clock-controlled output switches
* ---------------------------------------------------------------------------
.subckt div2 VDD VSS CKP CKN CCM IBD IP IN QP QN


* ---------------------------------------------------------------------------
* Load gate bias
* ---------------------------------------------------------------------------
* The loads' gate sits near VSS while the bias runs. When the bias cell is
* powered down IBD falls, the weak pull-up lifts VBP and the latches stop.
Nbiasdn1 VBP  IBD  BDN  VSS  nmos_lvt l=21n nfin=8  $ 4x the IBD diode stack, VBP near 25 mV
Nbiasdn2 BDN  IBD  VSS  VSS  nmos_lvt l=21n nfin=8  $ lower half of the stack
Nbiasup1 VBP  VSS  BUP1 VDD  pmos_lvt l=21n nfin=1  $ four-high, weak pull-up for power-down
Nbiasup2 BUP1 VSS  BUP2 VDD  pmos_lvt l=21n nfin=1  $ four-high, weak pull-up for power-down
Nbiasup3 BUP2 VSS  BUP3 VDD  pmos_lvt l=21n nfin=1  $ four-high, weak pull-up for power-down
Nbiasup4 BUP3 VSS  VDD  VDD  pmos_lvt l=21n nfin=1  $ four-high, weak pull-up for power-down

* ---------------------------------------------------------------------------
* Switch enable
* ---------------------------------------------------------------------------
Nenp    CCMB CCM  VDD  VDD  pmos_lvt l=21n nfin=1  $ static inverter
Nenn    CCMB CCM  VSS  VSS  nmos_lvt l=21n nfin=1  $ static inverter

* ---------------------------------------------------------------------------
* Master latch, I phase, senses while CKP is high
* ---------------------------------------------------------------------------
* The operating point is the symmetric metastable state, with IP = IN and
* QP = QN. Decks that don't judge start-up preset the slave off it, because
* regeneration from that saddle with fast clock edges stops the solver.
Nloadip IP   VBP  VDD  VDD  pmos_lvt l=21n nfin=12  $ triode load, sets low level near 0.23 V, 2x for the buffers' load
Nloadin IN   VBP  VDD  VDD  pmos_lvt l=21n nfin=12  $ matched to Nloadip
Nsenip  IP   QP   SENI VSS  nmos_lvt l=21n nfin=16  $ pulls below the load for 0.4 V swing, slope against the buffers' offsets
Nsenin  IN   QN   SENI VSS  nmos_lvt l=21n nfin=16  $ matched to Nsenip
Nholdip IP   IN   HLDI VSS  nmos_lvt l=21n nfin=16  $ loop gain well above one in hold
Nholdin IN   IP   HLDI VSS  nmos_lvt l=21n nfin=16  $ matched to Nholdip
Nclksi  SENI CKP  VSS  VSS  nmos_lvt l=21n nfin=24 $ clock switch, no tail below, scaled with the latch
Nclkhi  HLDI CKN  VSS  VSS  nmos_lvt l=21n nfin=24 $ clock switch, no tail below, scaled with the latch

* output switch, on while the latch senses
Nswip   IP   CKN  SWAI VDD  pmos_lvt l=21n nfin=4  $ light clock load, 8 fins stopped the ring deck at ff
Nswei   SWAI CCMB SWBI VDD  pmos_lvt l=21n nfin=4  $ CCM enable, between the clocked pair
Nswin   IN   CKN  SWBI VDD  pmos_lvt l=21n nfin=4  $ matched to Nswip

* ---------------------------------------------------------------------------
* Slave latch, Q phase, senses while CKN is high
* ---------------------------------------------------------------------------
Nloadqp QP   VBP  VDD  VDD  pmos_lvt l=21n nfin=12  $ as the master
Nloadqn QN   VBP  VDD  VDD  pmos_lvt l=21n nfin=12  $ as the master
Nsenqp  QP   IN   SENQ VSS  nmos_lvt l=21n nfin=16  $ as the master
Nsenqn  QN   IP   SENQ VSS  nmos_lvt l=21n nfin=16  $ as the master
Nholdqp QP   QN   HLDQ VSS  nmos_lvt l=21n nfin=16  $ as the master
Nholdqn QN   QP   HLDQ VSS  nmos_lvt l=21n nfin=16  $ as the master
Nclksq  SENQ CKN  VSS  VSS  nmos_lvt l=21n nfin=24 $ as the master
Nclkhq  HLDQ CKP  VSS  VSS  nmos_lvt l=21n nfin=24 $ as the master

* output switch, on while the latch senses
Nswqp   QP   CKP  SWAQ VDD  pmos_lvt l=21n nfin=4  $ as the master
Nsweq   SWAQ CCMB SWBQ VDD  pmos_lvt l=21n nfin=4  $ as the master
Nswqn   QN   CKP  SWBQ VDD  pmos_lvt l=21n nfin=4  $ as the master

* ---------------------------------------------------------------------------
* Local wire load
* ---------------------------------------------------------------------------
Cw_VBP  VBP  VSS {cwire}
Cw_BDN  BDN  VSS {cwire}
Cw_BUP1 BUP1 VSS {cwire}
Cw_BUP2 BUP2 VSS {cwire}
Cw_BUP3 BUP3 VSS {cwire}
Cw_CCMB CCMB VSS {cwire}
Cw_SENI SENI VSS {cwire}
Cw_HLDI HLDI VSS {cwire}
Cw_SWAI SWAI VSS {cwire}
Cw_SWBI SWBI VSS {cwire}
Cw_SENQ SENQ VSS {cwire}
Cw_HLDQ HLDQ VSS {cwire}
Cw_SWAQ SWAQ VSS {cwire}
Cw_SWBQ SWBQ VSS {cwire}
.ends div2
