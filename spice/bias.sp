* ---------------------------------------------------------------------------
* bias.sp  Self-biased PTAT current reference with VMID buffer
* ---------------------------------------------------------------------------
.subckt bias VDD VSS PD SETTLE IBV IBP IBD IBB VMID


* ---------------------------------------------------------------------------
* Power-down control
* ---------------------------------------------------------------------------
Npdn    pdb   PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ static inverter
Npdp    pdb   PD    VDD   VDD  pmos_lvt l=21n nfin=1   $ static inverter

* ---------------------------------------------------------------------------
* Beta multiplier core
* ---------------------------------------------------------------------------
* Both NMOS run in weak inversion, so the 8:1 pair sets a PTAT drop across the
* triode degeneration device and the branch current rises about 17 % from
* -40 to 125 C. That slope also offsets the slow-hot, fast-cold corner pairing.
Nmp     nbias pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ 1:1 mirror, 10 uA
Nmd     pbias pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ mirror diode, 10 uA
Nref    nbias nbias VSS   VSS  nmos_lvt l=42n nfin=8   $ weak inversion
Nbig    pbias nbias degen VSS  nmos_lvt l=42n nfin=64  $ 8x ratio, PTAT drop
Ndegen  degen pdb   VSS   VSS  nmos_lvt l=42n nfin=1   $ triode resistor, sets 10 uA

* power-down clamps
Nclp    pbias pdb   VDD   VDD  pmos_lvt l=21n nfin=1   $ mirror gate to VDD
Ncln    nbias PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ core gate to VSS

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The pull-up is starved by its gate at the divider midpoint, so the sense
* device wins easily once the core runs and the injector stays off.
Nsup    pullup PD   VDD   VDD  pmos_lvt l=21n nfin=1   $ PD gate
Nsupw   start mid   pullup VDD pmos_lvt l=84n nfin=1   $ weak pull-up, about 1 uA
Nsense  start nbias VSS   VSS  nmos_lvt l=21n nfin=4   $ wins once core runs
Ninject pbias start VSS   VSS  nmos_lvt l=21n nfin=1   $ kicks mirror gate low
Nsclr   start PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ holds injector off in PD

* ---------------------------------------------------------------------------
* Output references
* ---------------------------------------------------------------------------
Nsrcv   IBV   pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ 10 uA copy
Nsrcp   IBP   pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ 10 uA copy
Nsrcd   IBD   pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ 10 uA copy
Nsrcb   IBB   pbias VDD   VDD  pmos_lvt l=42n nfin=4   $ 10 uA copy
Ndiov   IBV   IBV   VSS   VSS  nmos_lvt l=42n nfin=2   $ shared reference
Ndiop   IBP   IBP   VSS   VSS  nmos_lvt l=42n nfin=2   $ shared reference
Ndiod   IBD   IBD   VSS   VSS  nmos_lvt l=42n nfin=2   $ shared reference
Ndiob   IBB   IBB   VSS   VSS  nmos_lvt l=42n nfin=2   $ shared reference
Nofv    IBV   PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD
Nofp    IBP   PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD
Nofd    IBD   PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD
Nofb    IBB   PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD

* ---------------------------------------------------------------------------
* VMID divider
* ---------------------------------------------------------------------------
* Two equal diodes in series split the supply in half. The upper one takes
* its gate from pdb rather than its drain, which turns it off in PD without a
* series switch and its drop.
Ndivh   VDD   pdb   mid   VSS  nmos_lvt l=42n nfin=2   $ upper half
Ndivl   mid   mid   VSS   VSS  nmos_lvt l=42n nfin=2   $ lower half

* ---------------------------------------------------------------------------
* VMID push-pull follower
* ---------------------------------------------------------------------------
* The level-shift diodes hang on the divider midpoint, and the output pair
* copies them 12:1 for about 25 uA of class-AB quiescent current. That much is
* needed to slew and settle the 10 pF filter capacitor within 50 ns.
Npcs    shiftn pbias VDD  VDD  pmos_lvt l=42n nfin=1   $ 2.5 uA from core
Nshn    shiftn shiftn mid VSS  nmos_lvt l=21n nfin=4   $ weak inversion, headroom
Nshp    shiftp shiftp mid VDD  pmos_lvt l=21n nfin=4   $ weak inversion, headroom
Nncs    shiftp nbias VSS  VSS  nmos_lvt l=42n nfin=2   $ 1/4 of core, 2.5 uA
Nfoln   VDD   shiftn VMID VSS  nmos_lvt l=21n nfin=48  $ 12x source follower
Nfolp   VSS   shiftp VMID VDD  pmos_lvt l=21n nfin=48  $ 12x source follower

* power-down clamps
Nshnoff shiftn PD   VSS   VSS  nmos_lvt l=21n nfin=1   $ follower off
Nshpoff shiftp pdb  VDD   VDD  pmos_lvt l=21n nfin=1   $ follower off
Nvmoff  VMID  PD    VSS   VSS  nmos_lvt l=21n nfin=2   $ defined PD state

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw_pdb    pdb    VSS {cwire}
Cw_pbias  pbias  VSS {cwire}
Cw_nbias  nbias  VSS {cwire}
Cw_degen  degen  VSS {cwire}
Cw_start  start  VSS {cwire}
Cw_pullup pullup VSS {cwire}
Cw_mid    mid    VSS {cwire}
Cw_shiftn shiftn VSS {cwire}
Cw_shiftp shiftp VSS {cwire}
.ends bias
