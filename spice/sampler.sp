* ---------------------------------------------------------------------------
* sampler.sp  StrongARM latch sampler for the lanes
* ---------------------------------------------------------------------------
.subckt sampler VDD VSS CK DP DN OP ON


* clock foot
Nfoot     tail CK   VSS  VSS nmos_lvt l=21n nfin=6  $ low drop under the input pair

* input pair
Ninp      xn   DP   tail VSS nmos_lvt l=21n nfin=4  $ gain against input load
Ninn      xp   DN   tail VSS nmos_lvt l=21n nfin=4  $ matched to Ninp

* cross-coupled latch
Nlatchp   OP   ON   xp   VSS nmos_lvt l=21n nfin=2  $ regeneration, small output load
Nlatchn   ON   OP   xn   VSS nmos_lvt l=21n nfin=2  $ matched to Nlatchp
Nplatchp  OP   ON   VDD  VDD pmos_lvt l=21n nfin=2  $ restores the high side
Nplatchn  ON   OP   VDD  VDD pmos_lvt l=21n nfin=2  $ matched to Nplatchp

* precharge
Npreop    OP   CK   VDD  VDD pmos_lvt l=21n nfin=1  $ minimum clock load
Npreon    ON   CK   VDD  VDD pmos_lvt l=21n nfin=1  $ minimum clock load
Nprexp    xp   CK   VDD  VDD pmos_lvt l=21n nfin=1  $ clears the last decision
Nprexn    xn   CK   VDD  VDD pmos_lvt l=21n nfin=1  $ clears the last decision

* local wire
Cw_tail tail VSS {cwire}
Cw_xp   xp   VSS {cwire}
Cw_xn   xn   VSS {cwire}
.ends sampler
