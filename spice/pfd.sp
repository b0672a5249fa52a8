* ---------------------------------------------------------------------------
* pfd.sp  Tri-state phase-frequency detector with static flip-flops
* ---------------------------------------------------------------------------

.subckt pfd VDD VSS REF FB UP UPB DN DNB


* ---------------------------------------------------------------------------
* Input inverters
* ---------------------------------------------------------------------------
Nrefbn refb REF  VSS VSS nmos_lvt l=21n nfin=1    $ light load on the source
Nrefbp refb REF  VDD VDD pmos_lvt l=21n nfin=1    $ matched to Nrefbn
Nckrn  ckr  refb VSS VSS nmos_lvt l=21n nfin=2    $ drives four clock gates
Nckrp  ckr  refb VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nckrn
Nfbbn  fbb  FB   VSS VSS nmos_lvt l=21n nfin=1    $ light load on the divider
Nfbbp  fbb  FB   VDD VDD pmos_lvt l=21n nfin=1    $ matched to Nfbbn
Nckfn  ckf  fbb  VSS VSS nmos_lvt l=21n nfin=2    $ matched to Nckrn
Nckfp  ckf  fbb  VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nckrp

Cw_refb refb VSS {cwire}
Cw_ckr  ckr  VSS {cwire}
Cw_fbb  fbb  VSS {cwire}
Cw_ckf  ckf  VSS {cwire}

* ---------------------------------------------------------------------------
* UP flip-flop
* ---------------------------------------------------------------------------
* Both stages are static gated latches with D tied high. The first node (au)
* clears on rst and recovers only while the clock is low. The second node (bu,
* active low) falls on the clock edge when au is high and rises when au clears.

* first stage: au = !rst & (!ckr | au)
Nauph1 aup  rst  VDD VDD pmos_lvt l=21n nfin=1    $ minimum, not timing critical
Nauph2 au   ckr  aup VDD pmos_lvt l=21n nfin=1    $ minimum, in the recovery stack
Nauph3 au   auk  aup VDD pmos_lvt l=21n nfin=1    $ holds au high
Naurn  au   rst  VSS VSS nmos_lvt l=21n nfin=2    $ fast clear sets the reset width
Naukn1 au   ckr  aun VSS nmos_lvt l=21n nfin=1    $ holds au low while ckr is high
Naukn2 aun  auk  VSS VSS nmos_lvt l=21n nfin=1    $ minimum, keeper only
Naukin auk  au   VSS VSS nmos_lvt l=21n nfin=1    $ minimum keeper inverter
Naukip auk  au   VDD VDD pmos_lvt l=21n nfin=1    $ minimum keeper inverter

* second stage: bu = !au | (!ckr & bu)
Nbun1  bu   au   bun VSS nmos_lvt l=21n nfin=2    $ stacked edge path, doubled
Nbun2  bun  ckr  VSS VSS nmos_lvt l=21n nfin=2    $ matched to Nbun1
Nbun3  bun  xu   VSS VSS nmos_lvt l=21n nfin=1    $ holds bu low
Nbup1  bu   au   VDD VDD pmos_lvt l=21n nfin=2    $ fast release on reset
Nbup2  bup  ckr  VDD VDD pmos_lvt l=21n nfin=1    $ minimum, keeper only
Nbup3  bu   xu   bup VDD pmos_lvt l=21n nfin=1    $ holds bu high

* complementary outputs
* The pass gate in the UP path matches the inverter in the UPB path, so the
* two outputs switch together.
Nxun   xu   bu   VSS VSS nmos_lvt l=21n nfin=2    $ matched to the pass gate
Nxup   xu   bu   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nxun
Nyun   yu   VDD  bu  VSS nmos_lvt l=21n nfin=1    $ always-on pass gate
Nyup   yu   VSS  bu  VDD pmos_lvt l=21n nfin=1    $ matched to Nyun
Nupn   UP   yu   VSS VSS nmos_lvt l=21n nfin=2    $ drives 24 fins of pump switch gates
Nupp   UP   yu   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nupn
Nupbn  UPB  xu   VSS VSS nmos_lvt l=21n nfin=2    $ drives 24 fins of pump switch gates
Nupbp  UPB  xu   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nupbn

Cw_aup  aup  VSS {cwire}
Cw_au   au   VSS {cwire}
Cw_aun  aun  VSS {cwire}
Cw_auk  auk  VSS {cwire}
Cw_bu   bu   VSS {cwire}
Cw_bun  bun  VSS {cwire}
Cw_bup  bup  VSS {cwire}
Cw_xu   xu   VSS {cwire}
Cw_yu   yu   VSS {cwire}

* ---------------------------------------------------------------------------
* DN flip-flop
* ---------------------------------------------------------------------------
Nadph1 adp  rst  VDD VDD pmos_lvt l=21n nfin=1    $ minimum, not timing critical
Nadph2 ad   ckf  adp VDD pmos_lvt l=21n nfin=1    $ matched to Nauph2
Nadph3 ad   adk  adp VDD pmos_lvt l=21n nfin=1    $ holds ad high
Nadrn  ad   rst  VSS VSS nmos_lvt l=21n nfin=2    $ fast clear sets the reset width
Nadkn1 ad   ckf  adn VSS nmos_lvt l=21n nfin=1    $ holds ad low while ckf is high
Nadkn2 adn  adk  VSS VSS nmos_lvt l=21n nfin=1    $ matched to Naukn2
Nadkin adk  ad   VSS VSS nmos_lvt l=21n nfin=1    $ matched to Naukin
Nadkip adk  ad   VDD VDD pmos_lvt l=21n nfin=1    $ matched to Naukip

Nbdn1  bd   ad   bdn VSS nmos_lvt l=21n nfin=2    $ stacked edge path, doubled
Nbdn2  bdn  ckf  VSS VSS nmos_lvt l=21n nfin=2    $ matched to Nbun2
Nbdn3  bdn  xd   VSS VSS nmos_lvt l=21n nfin=1    $ holds bd low
Nbdp1  bd   ad   VDD VDD pmos_lvt l=21n nfin=2    $ fast release on reset
Nbdp2  bdp  ckf  VDD VDD pmos_lvt l=21n nfin=1    $ matched to Nbup2
Nbdp3  bd   xd   bdp VDD pmos_lvt l=21n nfin=1    $ holds bd high

Nxdn   xd   bd   VSS VSS nmos_lvt l=21n nfin=2    $ matched to the pass gate
Nxdp   xd   bd   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nxup
Nydn   yd   VDD  bd  VSS nmos_lvt l=21n nfin=1    $ always-on pass gate
Nydp   yd   VSS  bd  VDD pmos_lvt l=21n nfin=1    $ matched to Nyup
Ndnn   DN   yd   VSS VSS nmos_lvt l=21n nfin=2    $ drives 24 fins of pump switch gates
Ndnp   DN   yd   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nupp
Ndnbn  DNB  xd   VSS VSS nmos_lvt l=21n nfin=2    $ drives 24 fins of pump switch gates
Ndnbp  DNB  xd   VDD VDD pmos_lvt l=21n nfin=2    $ matched to Nupbp

Cw_adp  adp  VSS {cwire}
Cw_ad   ad   VSS {cwire}
Cw_adn  adn  VSS {cwire}
Cw_adk  adk  VSS {cwire}
Cw_bd   bd   VSS {cwire}
Cw_bdn  bdn  VSS {cwire}
Cw_bdp  bdp  VSS {cwire}
Cw_xd   xd   VSS {cwire}
Cw_yd   yd   VSS {cwire}

* ---------------------------------------------------------------------------
* Reset with delay
* ---------------------------------------------------------------------------
* The NOR fires when both active-low nodes are low. The inverters after it
* stretch the overlap so the pumps switch fully on, which removes the dead zone.
* Only the two pull-downs on the rising edge of rst are slowed, by two-high
* stacks. The release edges stay fast, so the flip-flops are ready early.
Nrsan  rsa   bu   VSS   VSS nmos_lvt l=21n nfin=1  $ minimum, its delay is part of the reset
Nrsbn  rsa   bd   VSS   VSS nmos_lvt l=21n nfin=1  $ matched to Nrsan
Nrsap  rsm   bu   VDD   VDD pmos_lvt l=21n nfin=1  $ minimum, its delay is part of the reset
Nrsbp  rsa   bd   rsm   VDD pmos_lvt l=21n nfin=1  $ matched to Nrsap
Nrs1na rs1nm rsa  VSS   VSS nmos_lvt l=21n nfin=1  $ two-high, its weak pull-down times the reset
Nrs1nb rs1   rsa  rs1nm VSS nmos_lvt l=21n nfin=1  $ two-high, its weak pull-down times the reset
Nrs1p  rs1   rsa  VDD   VDD pmos_lvt l=21n nfin=1  $ minimum, releases the reset
Nrs2n  rs2   rs1  VSS   VSS nmos_lvt l=21n nfin=1  $ minimum, releases the reset
Nrs2p  rs2   rs1  VDD   VDD pmos_lvt l=21n nfin=1  $ minimum, its delay is part of the reset
Nrsdna rsdnm rs2  VSS   VSS nmos_lvt l=21n nfin=1  $ two-high, its weak pull-down times the reset
Nrsdnb rsd   rs2  rsdnm VSS nmos_lvt l=21n nfin=1  $ two-high, its weak pull-down times the reset
Nrsdp  rsd   rs2  VDD   VDD pmos_lvt l=21n nfin=1  $ minimum, releases the reset
Nrstn  rst   rsd  VSS   VSS nmos_lvt l=21n nfin=2  $ drives both clear paths
Nrstp  rst   rsd  VDD   VDD pmos_lvt l=21n nfin=2  $ matched to Nrstn

Cw_rsa   rsa   VSS {cwire}
Cw_rsm   rsm   VSS {cwire}
Cw_rs1nm rs1nm VSS {cwire}
Cw_rs1   rs1   VSS {cwire}
Cw_rs2   rs2   VSS {cwire}
Cw_rsdnm rsdnm VSS {cwire}
Cw_rsd   rsd   VSS {cwire}
Cw_rst   rst   VSS {cwire}

.ends pfd
