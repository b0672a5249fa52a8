* ---------------------------------------------------------------------------
* bias.sp  Resistor-set current reference with VMID buffer
* ---------------------------------------------------------------------------
.subckt bias VDD VSS PD SETTLE IBV IBP IBD IBB VMID


* ---------------------------------------------------------------------------
* Power-down and settle control
* ---------------------------------------------------------------------------
Npdn    pdb   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ static inverter
Npdp    pdb   PD     VDD   VDD  pmos_lvt l=21n nfin=1   $ static inverter
Nstln   settleb SETTLE VSS VSS  nmos_lvt l=21n nfin=2   $ drives 24-fin bypass gate
Nstlp   settleb SETTLE VDD VDD  pmos_lvt l=21n nfin=2   $ drives 24-fin bypass gate

* ---------------------------------------------------------------------------
* Reference core
* ---------------------------------------------------------------------------
* Rref carries Nset's gate-source voltage, about 40 uA. Nset's drain is the
* loop's high-gain node and holds the dominant pole (Ccomp). Namp turns that
* node back into the rail diode's current, which closes a negative loop.
Nrd1    rdm   pbias  VDD   VDD  pmos_lvt l=21n nfin=8   $ rail diode, 5 uA a fin
Nrd2    pbias pbias  rdm   VDD  pmos_lvt l=21n nfin=8   $ rail diode, 5 uA a fin
Namp1   pbias amp    ampm  VSS  nmos_lvt l=21n nfin=8   $ 40 uA, 5 uA a fin
Namp2   ampm  amp    VSS   VSS  nmos_lvt l=21n nfin=8   $ 40 uA, 5 uA a fin
Nra1    ram   pbias  VDD   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Nset
Nra2    amp   pbias  ram   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Nset
Nset    amp   vref   VSS   VSS  nmos_lvt l=21n nfin=10  $ 4 uA a fin, strong inversion
Nrr1    rrm   pbias  VDD   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Rref
Nrr2    vref  pbias  rrm   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Rref
Rref    vref  VSS    {7.75k*rscale}
Ccomp   amp   VSS    0.5p

* power-down clamps
Nclp    pbias pdb    VDD   VDD  pmos_lvt l=21n nfin=2   $ rail gates to VDD
Ncla    amp   PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ Namp off

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* A starved pull-up raises start while the core is off, and the injector
* then pulls the rail gates low. The sense device reads vref, which rises
* with the rail current even when the kick overdrives the core, so start
* falls and the injector lets go once the core carries current.
Nsup1   sup1  PD     VDD   VDD  pmos_lvt l=21n nfin=1   $ PD gate
Nsup2   sup2  mid    sup1  VDD  pmos_lvt l=21n nfin=1   $ starved, about 1 uA
Nsup3   start mid    sup2  VDD  pmos_lvt l=21n nfin=1   $ starved, about 1 uA
Nsense  start vref   VSS   VSS  nmos_lvt l=21n nfin=4   $ wins once core runs
Ninject pbias start  VSS   VSS  nmos_lvt l=21n nfin=2   $ kicks rail gates low
Nsclr   start PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ holds injector off in PD

* ---------------------------------------------------------------------------
* IBV reference and filter
* ---------------------------------------------------------------------------
* The ring copies IBV at 8 uA a fin from two-high stacks, so the diode is the
* same stack. SETTLE closes the bypass across Rfilt while the bias starts.
Nsv1    svm   pbias  VDD   VDD  pmos_lvt l=21n nfin=44  $ 220 uA, 5 uA a fin
Nsv2    ibvd  pbias  svm   VDD  pmos_lvt l=21n nfin=44  $ 220 uA, 5 uA a fin
Ndv1    ibvd  ibvd   dvm   VSS  nmos_lvt l=21n nfin=28  $ 8 uA a fin, as the ring
Ndv2    dvm   ibvd   VSS   VSS  nmos_lvt l=21n nfin=28  $ 8 uA a fin, as the ring
Rfilt   ibvd  IBV    400k
Cfilt   IBV   VSS    5p
Nbyn    ibvd  SETTLE IBV   VSS  nmos_lvt l=21n nfin=24  $ bypass, low drop
Nbyp    ibvd  settleb IBV  VDD  pmos_lvt l=21n nfin=24  $ bypass, low drop
Nofvd   ibvd  PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ diode off in PD
Nofv    IBV   PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ ring off in PD

* ---------------------------------------------------------------------------
* Unit references
* ---------------------------------------------------------------------------
Nsp1    spm   pbias  VDD   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Nsp2    IBP   pbias  spm   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Ndp1    IBP   IBP    dpm   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Ndp2    dpm   IBP    VSS   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Nsd1    sdm   pbias  VDD   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Nsd2    IBD   pbias  sdm   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Ndd1    IBD   IBD    ddm   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Ndd2    ddm   IBD    VSS   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Nsb1    sbm   pbias  VDD   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Nsb2    IBB   pbias  sbm   VDD  pmos_lvt l=21n nfin=2   $ 10 uA copy
Ndb1    IBB   IBB    dbm   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Ndb2    dbm   IBB    VSS   VSS  nmos_lvt l=21n nfin=2   $ 5 uA a fin
Nofp    IBP   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD
Nofd    IBD   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD
Nofb    IBB   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ consumers off in PD

* ---------------------------------------------------------------------------
* VMID divider
* ---------------------------------------------------------------------------
* Two equal stacks split the supply in half. The upper one takes its gates
* from pdb rather than its drain, which turns it off in PD without a series
* switch and its drop.
Ndivh1  VDD   pdb    dhm   VSS  nmos_lvt l=21n nfin=8   $ upper half
Ndivh2  dhm   pdb    mid   VSS  nmos_lvt l=21n nfin=8   $ upper half
Ndivl1  mid   mid    dlm   VSS  nmos_lvt l=21n nfin=8   $ lower half
Ndivl2  dlm   mid    VSS   VSS  nmos_lvt l=21n nfin=8   $ lower half

* ---------------------------------------------------------------------------
* VMID push-pull follower
* ---------------------------------------------------------------------------
* The level-shift diodes hang on the divider midpoint, and the output pair
* copies them 6:1 for about 30 uA of class-AB quiescent current. That much is
* needed to slew and settle the 10 pF filter capacitor within 50 ns. Both
* shift currents come from pmos copies with their drains low on the supply,
* because any difference between them lands on mid and moves VMID.
Npcs1   pcm   pbias  VDD   VDD  pmos_lvt l=21n nfin=1   $ 5 uA from core
Npcs2   shiftn pbias pcm   VDD  pmos_lvt l=21n nfin=1   $ 5 uA from core
Nshn    shiftn shiftn mid  VSS  nmos_lvt l=21n nfin=24  $ weak inversion, headroom
Nshp    shiftp shiftp mid  VDD  pmos_lvt l=21n nfin=24  $ weak inversion, headroom
Nnrs1   nrm   pbias  VDD   VDD  pmos_lvt l=21n nfin=1   $ 5 uA from core
Nnrs2   nref  pbias  nrm   VDD  pmos_lvt l=21n nfin=1   $ 5 uA from core
Nnrd1   nref  nref   ndm   VSS  nmos_lvt l=21n nfin=1   $ sink diode, 5 uA
Nnrd2   ndm   nref   VSS   VSS  nmos_lvt l=21n nfin=1   $ sink diode, 5 uA
Nncs1   shiftp nref  ncm   VSS  nmos_lvt l=21n nfin=1   $ 5 uA, matches Npcs
Nncs2   ncm   nref   VSS   VSS  nmos_lvt l=21n nfin=1   $ 5 uA, matches Npcs
Nfoln   VDD   shiftn VMID  VSS  nmos_lvt l=21n nfin=144 $ 6x source follower
Nfolp   VSS   shiftp VMID  VDD  pmos_lvt l=21n nfin=144 $ 6x source follower

* power-down clamps
Nshnoff shiftn PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ follower off
Nshpoff shiftp pdb   VDD   VDD  pmos_lvt l=21n nfin=1   $ follower off
Nvmoff  VMID  PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ defined PD state

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw_pdb     pdb     VSS {cwire}
Cw_settleb settleb VSS {cwire}
Cw_pbias   pbias   VSS {cwire}
Cw_amp     amp     VSS {cwire}
Cw_vref    vref    VSS {cwire}
Cw_start   start   VSS {cwire}
Cw_ibvd    ibvd    VSS {cwire}
Cw_mid     mid     VSS {cwire}
Cw_shiftn  shiftn  VSS {cwire}
Cw_shiftp  shiftp  VSS {cwire}
Cw_nref    nref    VSS {cwire}
.ends bias
