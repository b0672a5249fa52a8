* ---------------------------------------------------------------------------
* pump.sp  Proportional and integral current-steering charge pumps
* ---------------------------------------------------------------------------

.subckt pump VDD VSS UP UPB DN DNB GEAR HOLD0 HOLD1 ICTL IBP VMID VP VI

* Pump strengths in fins against the 48-fin reference diode (kP = pfin/48,
* kI = ifin/48). Keep both divisible by 8, the replicas are scaled copies.
.param pfin=64 ifin=16


* ---------------------------------------------------------------------------
* Control current copy
* ---------------------------------------------------------------------------
Nctld  ICTL  ICTL  VSS  VSS nmos_lvt l=42n nfin=8    $ sinks the ring's copy
Nctlm  pref  ICTL  VSS  VSS nmos_lvt l=42n nfin=8    $ matched to Nctld
Nibp   IBP   IBP   VSS  VSS nmos_lvt l=42n nfin=1    $ spare reference load

* reference diode, 48 fins, 12 with GEAR
* Opening the 36-fin section with GEAR leaves 12 fins on I_ref, so every
* mirror of pref carries four times its current.
Nref   pref pref VDD  VDD pmos_lvt l=42n nfin=12   $ always on
Nrefg  prg  pref VDD  VDD pmos_lvt l=42n nfin=36   $ off with GEAR
Nrefs  pref GEAR prg  VDD pmos_lvt l=21n nfin=8    $ 22 uA with a small drop
Ncpref VDD  pref VDD  VDD pmos_lvt l=84n nfin=8    $ gate cap to VDD

* NMOS tail bias that follows code and gear
Ntlp   ntail pref  VDD VDD pmos_lvt l=42n nfin=2
Ntln   ntail ntail VSS VSS nmos_lvt l=42n nfin=4    $ sink density

Cw_pref pref VSS {cwire}
Cw_prg  prg  VSS {cwire}
Cw_ntail ntail VSS {cwire}

* ---------------------------------------------------------------------------
* Hold decode
* ---------------------------------------------------------------------------
Nh0bn  h0b   HOLD0 VSS  VSS nmos_lvt l=21n nfin=1
Nh0bp  h0b   HOLD0 VDD  VDD pmos_lvt l=21n nfin=1
Nh1bn  h1b   HOLD1 VSS  VSS nmos_lvt l=21n nfin=1
Nh1bp  h1b   HOLD1 VDD  VDD pmos_lvt l=21n nfin=1
Nrunn1 run   HOLD0 VSS  VSS nmos_lvt l=21n nfin=1
Nrunn2 run   HOLD1 VSS  VSS nmos_lvt l=21n nfin=1
Nrunp1 runp  HOLD0 VDD  VDD pmos_lvt l=21n nfin=2    $ stacked pull-up
Nrunp2 run   HOLD1 runp VDD pmos_lvt l=21n nfin=2
Nstopn stop  run   VSS  VSS nmos_lvt l=21n nfin=1
Nstopp stop  run   VDD  VDD pmos_lvt l=21n nfin=1

Cw_h0b  h0b  VSS {cwire}
Cw_h1b  h1b  VSS {cwire}
Cw_run  run  VSS {cwire}
Cw_runp runp VSS {cwire}
Cw_stop stop VSS {cwire}

* ---------------------------------------------------------------------------
* Proportional pump
* ---------------------------------------------------------------------------
* current sources, low density for headroom
Npup   sup   pref  VDD  VDD pmos_lvt l=42n nfin={pfin}     $ kP x I_ref
Npdn   sdp   nbp   VSS  VSS nmos_lvt l=42n nfin={pfin}     $ matches the up fins

* down bias from an eighth-scale replica held at VMID
* VP spends the locked cycle within a few mV of VMID, so the match is made
* there. Most of the diode current is a fixed copy of pref, and the pair only
* trims it, so the loop has one high-impedance node (repp) and stays stable.
Nqup   qsu   pref  VDD  VDD pmos_lvt l=42n nfin={pfin/8}   $ Ip/8
Nque   qsue  VSS   qsu  VDD pmos_lvt l=21n nfin=2          $ enable, always on
Nquo   repp  VSS   qsue VDD pmos_lvt l=21n nfin=2          $ steering, always on
Nqdo   repp  VDD   qsde VSS nmos_lvt l=21n nfin=2
Nqde   qsde  VDD   qsd  VSS nmos_lvt l=21n nfin=2
Nqdn   qsd   nbp   VSS  VSS nmos_lvt l=42n nfin={pfin/8}
Nnbp   nbp   nbp   VSS  VSS nmos_lvt l=42n nfin={pfin/8}   $ diode at sink density
Npfx   nbp   pref  VDD  VDD pmos_lvt l=42n nfin={pfin/8-1} $ all but the trim
Npan1  VDD   VMID  ptn  VSS nmos_lvt l=21n nfin=4
Npan2  pa    repp  ptn  VSS nmos_lvt l=21n nfin=4
Npal1  pa    pa    VDD  VDD pmos_lvt l=42n nfin=1
Npal2  nbp   pa    VDD  VDD pmos_lvt l=42n nfin=1          $ trim into the diode
Npat   ptn   ntail VSS  VSS nmos_lvt l=42n nfin=2          $ Ip/32, trim range follows gear
Ncrpn  VSS   repp  VSS  VSS nmos_lvt l=84n nfin=16         $ dominant pole

* enables
Npue   supe  stop  sup  VDD pmos_lvt l=21n nfin=16   $ sized for 160 uA in gear
Npub   dump  run   sup  VDD pmos_lvt l=21n nfin=4    $ hold path to the dummy
Npde   sdp   run   sdpe VSS nmos_lvt l=21n nfin=16
Npdb   sdp   stop  dump VSS nmos_lvt l=21n nfin=4

* steering
Npuo   VP    UPB   supe VDD pmos_lvt l=21n nfin=16   $ sized for 160 uA in gear
Npud   dump  UP    supe VDD pmos_lvt l=21n nfin=16
Npdo   VP    DN    sdpe VSS nmos_lvt l=21n nfin=16   $ same gate charge as the PMOS
Npdd   dump  DNB   sdpe VSS nmos_lvt l=21n nfin=16

Cw_sup  sup  VSS {cwire}
Cw_sdp  sdp  VSS {cwire}
Cw_nbp  nbp  VSS {cwire}
Cw_qsu  qsu  VSS {cwire}
Cw_qsue qsue VSS {cwire}
Cw_repp repp VSS {cwire}
Cw_qsde qsde VSS {cwire}
Cw_qsd  qsd  VSS {cwire}
Cw_pa   pa   VSS {cwire}
Cw_ptn  ptn  VSS {cwire}
Cw_supe supe VSS {cwire}
Cw_sdpe sdpe VSS {cwire}

* ---------------------------------------------------------------------------
* Integral pump
* ---------------------------------------------------------------------------
Niup   sui   pref  VDD  VDD pmos_lvt l=42n nfin={ifin}     $ kI x I_ref
Nidn   sdi   nbi   VSS  VSS nmos_lvt l=42n nfin={ifin}     $ set by the replica loop

* enables
Niue   suie  stop  sui  VDD pmos_lvt l=21n nfin=4    $ small drop near the rails
Niub   dumi  run   sui  VDD pmos_lvt l=21n nfin=2
Nide   sdi   run   sdie VSS nmos_lvt l=21n nfin=4
Nidb   sdi   stop  dumi VSS nmos_lvt l=21n nfin=2

* steering
Niuo   VI    UPB   suie VDD pmos_lvt l=21n nfin=4    $ small drop near the rails
Niud   dumi  UP    suie VDD pmos_lvt l=21n nfin=4
Nido   VI    DN    sdie VSS nmos_lvt l=21n nfin=4
Nidd   dumi  DNB   sdie VSS nmos_lvt l=21n nfin=4

Cw_sui  sui  VSS {cwire}
Cw_sdi  sdi  VSS {cwire}
Cw_suie suie VSS {cwire}
Cw_sdie sdie VSS {cwire}

* ---------------------------------------------------------------------------
* Integral current match
* ---------------------------------------------------------------------------
* A quarter-scale replica of the integral path, switches included, is held at
* VI by adjusting nbi, so the down current equals the up current at whatever
* voltage VI sits.
Nrup   rsu   pref  VDD  VDD pmos_lvt l=42n nfin={ifin/4}   $ quarter of Ii
Nrue   rsue  VSS   rsu  VDD pmos_lvt l=21n nfin=1          $ enable, always on
Nruo   rep   VSS   rsue VDD pmos_lvt l=21n nfin=1          $ steering, always on
Nrdo   rep   VDD   rsde VSS nmos_lvt l=21n nfin=1
Nrde   rsde  VDD   rsd  VSS nmos_lvt l=21n nfin=1
Nrdn   rsd   nbi   VSS  VSS nmos_lvt l=42n nfin={ifin/4}

* The diode takes a fixed copy of pref, and each input pair steers half its
* tail through a mirror into or out of it. Both pairs run in parallel, so
* the loop works with VI near either rail at 0.665 V.
Nnbi   nbi   nbi   VSS  VSS nmos_lvt l=42n nfin=4          $ sink density
Nifx   nbi   pref  VDD  VDD pmos_lvt l=42n nfin=4          $ fixed part, follows code and gear
Nman1  VDD   VI    mtn  VSS nmos_lvt l=21n nfin=4          $ wide for low Vgs
Nman2  ma    rep   mtn  VSS nmos_lvt l=21n nfin=4
Nmal1  ma    ma    VDD  VDD pmos_lvt l=42n nfin=1
Nmal2  nbi   ma    VDD  VDD pmos_lvt l=42n nfin=1          $ trim into the diode
Nmat   mtn   ntail VSS  VSS nmos_lvt l=42n nfin=2          $ Ii/8, trim range follows gear
Nmap1  VSS   VI    mtp  VDD pmos_lvt l=21n nfin=4
Nmap2  mb    rep   mtp  VDD pmos_lvt l=21n nfin=4
Nmbl1  mb    mb    VSS  VSS nmos_lvt l=42n nfin=1
Nmbl2  nbi   mb    VSS  VSS nmos_lvt l=42n nfin=1          $ trim out of the diode
Nmbt   mtp   pref  VDD  VDD pmos_lvt l=42n nfin=2          $ Ii/8
Ncrep  VSS   rep   VSS  VSS nmos_lvt l=84n nfin=16         $ dominant pole

Cw_rsu  rsu  VSS {cwire}
Cw_rsue rsue VSS {cwire}
Cw_rep  rep  VSS {cwire}
Cw_rsde rsde VSS {cwire}
Cw_rsd  rsd  VSS {cwire}
Cw_nbi  nbi  VSS {cwire}
Cw_ma   ma   VSS {cwire}
Cw_mtn  mtn  VSS {cwire}
Cw_mb   mb   VSS {cwire}
Cw_mtp  mtp  VSS {cwire}

* ---------------------------------------------------------------------------
* Dummy buffers
* ---------------------------------------------------------------------------
* Unity-gain followers with both input pairs. Their tails copy the pump
* current, so each can carry its whole pump current while one switch is off.

* integral dummy at VI
Nbin1  bia   VI    bitn VSS nmos_lvt l=21n nfin=4
Nbin2  dumi  dumi  bitn VSS nmos_lvt l=21n nfin=4
Nbil1  bia   bia   VDD  VDD pmos_lvt l=42n nfin=4
Nbil2  dumi  bia   VDD  VDD pmos_lvt l=42n nfin=4
Nbit   bitn  nbp   VSS  VSS nmos_lvt l=42n nfin={ifin}     $ Ii
Nbip1  bib   VI    bitp VDD pmos_lvt l=21n nfin=4
Nbip2  dumi  dumi  bitp VDD pmos_lvt l=21n nfin=4
Nbim1  bib   bib   VSS  VSS nmos_lvt l=42n nfin=4
Nbim2  dumi  bib   VSS  VSS nmos_lvt l=42n nfin=4
Nbipt  bitp  pref  VDD  VDD pmos_lvt l=42n nfin={ifin}     $ Ii
Ncdumi VSS   dumi  VSS  VSS nmos_lvt l=84n nfin=16         $ holds the dummy over a pulse

Cw_dumi dumi VSS {cwire}
Cw_bia  bia  VSS {cwire}
Cw_bitn bitn VSS {cwire}
Cw_bib  bib  VSS {cwire}
Cw_bitp bitp VSS {cwire}

* proportional dummy at VP
Nbpn1  bpa   VP    bptn VSS nmos_lvt l=21n nfin=8
Nbpn2  dump  dump  bptn VSS nmos_lvt l=21n nfin=8
Nbpl1  bpa   bpa   VDD  VDD pmos_lvt l=42n nfin=8
Nbpl2  dump  bpa   VDD  VDD pmos_lvt l=42n nfin=8
Nbpt   bptn  nbp   VSS  VSS nmos_lvt l=42n nfin={pfin/2}   $ Ip/2
Nbpp1  bpb   VP    bptp VDD pmos_lvt l=21n nfin=8
Nbpp2  dump  dump  bptp VDD pmos_lvt l=21n nfin=8
Nbpm1  bpb   bpb   VSS  VSS nmos_lvt l=42n nfin=8
Nbpm2  dump  bpb   VSS  VSS nmos_lvt l=42n nfin=8
Nbppt  bptp  pref  VDD  VDD pmos_lvt l=42n nfin={pfin/2}   $ Ip/2
Ncdump VSS   dump  VSS  VSS nmos_lvt l=84n nfin=32         $ holds the dummy over a pulse

Cw_dump dump VSS {cwire}
Cw_bpa  bpa  VSS {cwire}
Cw_bptn bptn VSS {cwire}
Cw_bpb  bpb  VSS {cwire}
Cw_bptp bptp VSS {cwire}

* ---------------------------------------------------------------------------
* VI hold levels
* ---------------------------------------------------------------------------
* Three equal diodes split VDD in thirds (0.23 V and 0.47 V at 0.7 V). The
* stack is left on, so that no node of the hold path floats while cold.
Nlv3   VDD   VDD   tph  VSS nmos_lvt l=42n nfin=4    $ about 1 uA at tt
Nlv2   tph   tph   tpl  VSS nmos_lvt l=42n nfin=4
Nlv1   tpl   tpl   VSS  VSS nmos_lvt l=42n nfin=4

* level select, HOLD0 picks the third
Nselp  tap   h0b   tph  VDD pmos_lvt l=21n nfin=1
Nseln  tap   h0b   tpl  VSS nmos_lvt l=21n nfin=1

* target, VMID while HOLD1 is low
Nmidn  tgt   h1b   VMID VSS nmos_lvt l=21n nfin=2
Nmidp  tgt   HOLD1 VMID VDD pmos_lvt l=21n nfin=2
Ntapn  tgt   HOLD1 tap  VSS nmos_lvt l=21n nfin=1
Ntapp  tgt   h1b   tap  VDD pmos_lvt l=21n nfin=1

* onto VI whenever the pumps stop
Nvin   VI    stop  tgt  VSS nmos_lvt l=21n nfin=2
Nvip   VI    run   tgt  VDD pmos_lvt l=21n nfin=2

Cw_tph tph VSS {cwire}
Cw_tpl tpl VSS {cwire}
Cw_tap tap VSS {cwire}
Cw_tgt tgt VSS {cwire}
.ends pump
