* ---------------------------------------------------------------------------
* bias.sp  Resistor-set current reference with VMID buffer
* ---------------------------------------------------------------------------
.subckt bias VDD VSS PD SETTLE IBV IBP IBD IBB VMID


* ---------------------------------------------------------------------------
* Power-down and settle control
* ---------------------------------------------------------------------------
Npdn    pdb   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ static inverter
Npdp    pdb   PD     VDD   VDD  pmos_lvt l=21n nfin=1   $ static inverter
Nstln   settleb SETTLE VSS VSS  nmos_lvt l=21n nfin=8   $ drives bypass and boost gates
Nstlp   settleb SETTLE VDD VDD  pmos_lvt l=21n nfin=8   $ drives bypass and boost gates

* The boost and its ties are both held off in PD, whatever SETTLE is, so that
* ibvb floats. With either of them on, the boost source's 352-fin stack leaked
* about 1.3 uA at ff and 125 C.
Nenp1   enp   settleb VDD  VDD  pmos_lvt l=21n nfin=4   $ en = SETTLE and not PD
Nenp2   en    PD     enp   VDD  pmos_lvt l=21n nfin=4   $ series pair, as wide as Nenp1
Nenn1   en    settleb VSS  VSS  nmos_lvt l=21n nfin=2   $ parallel pull-down, half the series pmos
Nenn2   en    PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ matched to Nenn1
Nenbn   enb   en     VSS   VSS  nmos_lvt l=21n nfin=8   $ drives the boost's pmos gates, as Nstln
Nenbp   enb   en     VDD   VDD  pmos_lvt l=21n nfin=8   $ matched to Nenbn
Ntip1   tip   SETTLE VDD   VDD  pmos_lvt l=21n nfin=1   $ tie = neither SETTLE nor PD
Ntip2   tie   PD     tip   VDD  pmos_lvt l=21n nfin=1   $ ties are leakage paths, so minimum size
Ntin1   tie   SETTLE VSS   VSS  nmos_lvt l=21n nfin=1   $ minimum size, as Ntip1
Ntin2   tie   PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ minimum size, as Ntip1
Ntibn   tieb  tie    VSS   VSS  nmos_lvt l=21n nfin=1   $ drives two 2-fin tie gates
Ntibp   tieb  tie    VDD   VDD  pmos_lvt l=21n nfin=1   $ matched to Ntibn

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
Rref    vref  VSS    {7.75k*rscale}              $ Nset's Vgs over about 40 uA
Ccomp   amp   VSS    {0.5p*cscale}               $ dominant pole, a MOS gate is far too small

* power-down clamps
Nclp    pbias pdb    VDD   VDD  pmos_lvt l=21n nfin=2   $ rail gates to VDD
Ncla    amp   PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ Namp off

* ---------------------------------------------------------------------------
* IBV reference core
* ---------------------------------------------------------------------------
* A second core of the same form sets IBV alone, so that IBP, IBD and IBB keep
* the first core's slope, which the pump's hold levels rely on. Its
* degeneration is Rref2 with a triode stack in series, about 40 % of vrefv.
* The stack's resistance rises hot and at ss, so IBV falls about 26 % from -40
* to 125 C, which offsets most of the ring's own rise at a fixed current, and
* follows R at about half the kit resistor's spread. Nset2 at 2 uA a fin adds
* to the slope.
Nrd3    rdvm  pbiasv VDD   VDD  pmos_lvt l=21n nfin=8   $ rail diode, 5 uA a fin
Nrd4    pbiasv pbiasv rdvm VDD  pmos_lvt l=21n nfin=8   $ rail diode, 5 uA a fin
Namp3   pbiasv ampv  ampvm VSS  nmos_lvt l=21n nfin=8   $ 40 uA, 5 uA a fin
Namp4   ampvm ampv   VSS   VSS  nmos_lvt l=21n nfin=8   $ 40 uA, 5 uA a fin
Nra3    ravm  pbiasv VDD   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Nset2
Nra4    ampv  pbiasv ravm  VDD  pmos_lvt l=21n nfin=8   $ rail copy into Nset2
Nset2   ampv  vrefv  VSS   VSS  nmos_lvt l=21n nfin=20  $ 2 uA a fin
Nrr3    rrvm  pbiasv VDD   VDD  pmos_lvt l=21n nfin=8   $ rail copy into Rref2
Nrr4    vrefv pbiasv rrvm  VDD  pmos_lvt l=21n nfin=8   $ rail copy into Rref2
Rref2   vrefv rtm    {4k*rscale}                 $ about 165 mV at tt
Ntr1    rtm   VDD    trm   VSS  nmos_lvt l=21n nfin=4   $ triode, about 1.5 kOhm at tt
Ntr2    trm   VDD    VSS   VSS  nmos_lvt l=21n nfin=4   $ triode, about 1.4 kOhm at tt
Ccomp2  ampv  VSS    {0.5p*cscale}               $ dominant pole
Nclp2   pbiasv pdb   VDD   VDD  pmos_lvt l=21n nfin=2   $ rail gates to VDD
Ncla2   ampv  PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ Namp3 off

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* A starved pull-up raises start while a core is off, and the kicks then
* charge Ccomp and Ccomp2 directly, which are the loops' slow nodes. The sense
* devices read vref and vrefv in series, which rise with the rail currents, so
* start falls and the kicks let go once both cores carry current.
Nsup1   sup1  PD     VDD   VDD  pmos_lvt l=21n nfin=1   $ PD gate
Nsup2   sup2  mid    sup1  VDD  pmos_lvt l=21n nfin=1   $ starved, about 1 uA
Nsup3   start mid    sup2  VDD  pmos_lvt l=21n nfin=1   $ starved, about 1 uA
Nsense  start vref   snsm  VSS  nmos_lvt l=21n nfin=8   $ wins once both cores run
Nsense2 snsm  vrefv  VSS   VSS  nmos_lvt l=21n nfin=8   $ wins once both cores run
Nsclr   start PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ holds kick off in PD
Nskn    startb start VSS   VSS  nmos_lvt l=21n nfin=1   $ start inverter
Nskp    startb start VDD   VDD  pmos_lvt l=21n nfin=1   $ start inverter
Nkick   amp   startb VDD   VDD  pmos_lvt l=21n nfin=4   $ charges Ccomp in about 1 ns
Nkick2  ampv  startb VDD   VDD  pmos_lvt l=21n nfin=4   $ charges Ccomp2 in about 1 ns

* ---------------------------------------------------------------------------
* IBV reference and filter
* ---------------------------------------------------------------------------
* The ring copies IBV at 8 uA a fin from two-high stacks, so the diode is the
* same stack. SETTLE closes the bypass across Rfilt while the bias starts.
Nsv1    svm   pbiasv VDD   VDD  pmos_lvt l=21n nfin=44  $ 220 uA, 5 uA a fin
Nsv2    ibvd  pbiasv svm   VDD  pmos_lvt l=21n nfin=44  $ 220 uA, 5 uA a fin
Ndv1    ibvd  ibvd   dvm   VSS  nmos_lvt l=21n nfin=28  $ 8 uA a fin, as the ring
Ndv2    dvm   ibvd   VSS   VSS  nmos_lvt l=21n nfin=28  $ 8 uA a fin, as the ring
Rfilt   ibvd  IBV    {100k*rscale}               $ leakage drop under 0.3 % of the band current
Cfilt   IBV   VSS    {20p*cscale}                $ filter noise goes as 1/(R C^2)
Nbyn    ibvd  SETTLE IBV   VSS  nmos_lvt l=21n nfin=24  $ bypass, low drop
Nbyp    ibvd  settleb IBV  VDD  pmos_lvt l=21n nfin=24  $ bypass, low drop
Nofvd   ibvd  PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ diode off in PD
Nofv1   IBV   PD     ofvm  VSS  nmos_lvt l=21n nfin=1   $ ring off in PD, stacked for leakage
Nofv2   ofvm  PD     VSS   VSS  nmos_lvt l=21n nfin=1   $ ring off in PD, stacked for leakage
Nofvt   ofvm  PD     ibvd  VDD  pmos_lvt l=21n nfin=1   $ clamp midpoint at ibvd outside PD

* ---------------------------------------------------------------------------
* IBV start-up boost
* ---------------------------------------------------------------------------
* While SETTLE is high a pair eight times the main one, at the same density,
* drives IBV through a wide switch, so Cfilt charges from a low impedance at
* the diode's own voltage. The pair is switched at its gates, because a
* series device would move its density against the main pair. Once SETTLE
* falls, ibvb is tied to ibvd, so the open switch has no voltage across it
* and the pair's leakage at 125 C goes to the diode, not through Rfilt.
Nbs1    bsm   pbst   VDD   VDD  pmos_lvt l=21n nfin=352 $ 8 x main source
Nbs2    ibvb  pbst   bsm   VDD  pmos_lvt l=21n nfin=352 $ 8 x main source
Nbd1    ibvb  nbst   bdm   VSS  nmos_lvt l=21n nfin=224 $ 8 x main diode
Nbd2    bdm   nbst   VSS   VSS  nmos_lvt l=21n nfin=224 $ 8 x main diode
Nbwn    ibvb  en     IBV   VSS  nmos_lvt l=21n nfin=64  $ boost switch, while IBV is low
Nbwp    ibvb  enb    IBV   VDD  pmos_lvt l=21n nfin=256 $ boost switch, near IBV's final level
Nbtn    ibvb  tie    ibvd  VSS  nmos_lvt l=21n nfin=2   $ ties off the boost, leakage only
Nbtp    ibvb  tieb   ibvd  VDD  pmos_lvt l=21n nfin=2   $ ties off the boost, leakage only
Ntpn    pbiasv en    pbst  VSS  nmos_lvt l=21n nfin=8   $ passes rail gate
Ntpp    pbiasv enb   pbst  VDD  pmos_lvt l=21n nfin=8   $ passes rail gate
Npbof   pbst  en     VDD   VDD  pmos_lvt l=21n nfin=4   $ boost source off
Ntnn    ibvb  en     nbst  VSS  nmos_lvt l=21n nfin=8   $ closes boost diode
Ntnp    ibvb  enb    nbst  VDD  pmos_lvt l=21n nfin=8   $ closes boost diode
Nnbof   nbst  enb    VSS   VSS  nmos_lvt l=21n nfin=4   $ boost diode off

* The boost diode's midpoint is tied low once SETTLE falls, so that its
* leakage out of ibvd at 125 C offsets the source stack's leakage into it.
* A tie on the source stack's midpoint would double that leakage instead.
Nbdmt   bdm   tie    VSS   VSS  nmos_lvt l=21n nfin=1   $ diode stack midpoint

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
* shift currents come from pmos copies of the rail, because any difference
* between them lands on mid and moves VMID.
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
Nfoln   fold  shiftn VMID  VSS  nmos_lvt l=21n nfin=144 $ 6x source follower
Nfolp   VSS   shiftp VMID  VDD  pmos_lvt l=21n nfin=144 $ 6x source follower

* power-down clamps
* The header stacks the follower's 144 fins in PD, and shiftp is pulled low
* rather than high, which leaves the pmos shift diode no voltage to leak across.
* The header's gate follows pdb through an inverter, because driven from PD
* itself its edge stopped the bias bench at ff as PD fell.
Npln    pdlate pdb   VSS   VSS  nmos_lvt l=21n nfin=1   $ header gate
Nplp    pdlate pdb   VDD   VDD  pmos_lvt l=21n nfin=1   $ header gate
Nfolh   fold  pdlate VDD   VDD  pmos_lvt l=21n nfin=32  $ follower header
Nshnoff shiftn PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ follower off
Nshpoff shiftp PD    VSS   VSS  nmos_lvt l=21n nfin=1   $ follower off
Nvmoff  VMID  PD     VSS   VSS  nmos_lvt l=21n nfin=2   $ defined PD state

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw_pdb     pdb     VSS {cwire}
Cw_settleb settleb VSS {cwire}
Cw_enp     enp     VSS {cwire}
Cw_en      en      VSS {cwire}
Cw_enb     enb     VSS {cwire}
Cw_tip     tip     VSS {cwire}
Cw_tie     tie     VSS {cwire}
Cw_tieb    tieb    VSS {cwire}
Cw_pbias   pbias   VSS {cwire}
Cw_amp     amp     VSS {cwire}
Cw_vref    vref    VSS {cwire}
Cw_pbiasv  pbiasv  VSS {cwire}
Cw_ampv    ampv    VSS {cwire}
Cw_vrefv   vrefv   VSS {cwire}
Cw_rtm     rtm     VSS {cwire}
Cw_trm     trm     VSS {cwire}
Cw_snsm    snsm    VSS {cwire}
Cw_start   start   VSS {cwire}
* The starved pull-up's inner nodes float in PD and switch with PD. Without
* their wire the run stopped at slow-cold as PD fell (design failure notes, 38.3).
Cw_sup1    sup1    VSS {cwire}
Cw_sup2    sup2    VSS {cwire}
Cw_startb  startb  VSS {cwire}
Cw_ibvd    ibvd    VSS {cwire}
Cw_pbst    pbst    VSS {cwire}
Cw_nbst    nbst    VSS {cwire}
Cw_ibvb    ibvb    VSS {cwire}
Cw_mid     mid     VSS {cwire}
Cw_shiftn  shiftn  VSS {cwire}
Cw_shiftp  shiftp  VSS {cwire}
Cw_fold    fold    VSS {cwire}
Cw_pdlate  pdlate  VSS {cwire}
Cw_nref    nref    VSS {cwire}
.ends bias
