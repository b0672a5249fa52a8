* ---------------------------------------------------------------------------
* pump.sp  Proportional and integral current-steering charge pumps
* ---------------------------------------------------------------------------

.subckt pump VDD VSS UP UPB DN DNB GEAR HOLD0 HOLD1 ICTL IBP VMID VP VI

* Pump strengths in fins against each path's 36-fin reference diode
* (Ip = pfin/36 x ICTL, Ii = ifin/36 x ICTL). Keep pfin divisible by 8 and
* ifin by 4, because the replicas are scaled copies.
.param pfin=64 ifin=8

* Sources, references and mirror loads are two-high stacks of l=21n devices.
* The trim mirrors inside both replica loops and the trim tails are single
* devices, because each loop takes out their copy error and only its gain
* moves.

* ---------------------------------------------------------------------------
* Control current copy
* ---------------------------------------------------------------------------

* ICTL is a 64th of the ring's control current, so both pumps follow the
* ring's gain over bands, VI and corners.
Nctlda   ctldm   ICTL    VSS     VSS     nmos_lvt l=21n nfin=8  $ sinks the ring's copy
Nctldb   ICTL    ICTL    ctldm   VSS     nmos_lvt l=21n nfin=8  $ matched to Nctlda
Nctlpa   ctlpm   ICTL    VSS     VSS     nmos_lvt l=21n nfin=8  $ matched to Nctlda
Nctlpb   prefp   ICTL    ctlpm   VSS     nmos_lvt l=21n nfin=8  $ matched to Nctlda
Nctlia   ctlim   ICTL    VSS     VSS     nmos_lvt l=21n nfin=8  $ matched to Nctlda
Nctlib   prefi   ICTL    ctlim   VSS     nmos_lvt l=21n nfin=8  $ matched to Nctlda

* GEAR switches the gates of each reference's gear section, because a series
* switch in the diode drops too much at ss and takes the gear ratio with it.
Ngrbn    gearb   GEAR    VSS     VSS     nmos_lvt l=21n nfin=1  $ minimum inverter
Ngrbp    gearb   GEAR    VDD     VDD     pmos_lvt l=21n nfin=1  $ minimum inverter

* proportional reference, 36 fins, 16 with GEAR (Ip x 2.25)
Nrefpa   refpm   prefp   VDD     VDD     pmos_lvt l=21n nfin=16  $ always on
Nrefpb   prefp   prefp   refpm   VDD     pmos_lvt l=21n nfin=16  $ always on
Nrefgpa  refgpm  gp      VDD     VDD     pmos_lvt l=21n nfin=20  $ off with GEAR
Nrefgpb  prefp   gp      refgpm  VDD     pmos_lvt l=21n nfin=20  $ off with GEAR
Npgn     gp      gearb   prefp   VSS     nmos_lvt l=21n nfin=1   $ gate to the diode
Npgp     gp      GEAR    prefp   VDD     pmos_lvt l=21n nfin=1   $ gate to the diode
Npgu     gp      gearb   VDD     VDD     pmos_lvt l=21n nfin=1   $ gate to VDD with GEAR
Ncprefp  VDD     prefp   VDD     VDD     pmos_lvt l=21n nfin=20  $ gate cap to VDD, about 1 fF

* integral reference, 36 fins, 8 with GEAR (Ii x 4.5, near the square of
* the proportional ratio once both compress at ss)
Nrefia   refim   prefi   VDD     VDD     pmos_lvt l=21n nfin=8   $ always on
Nrefib   prefi   prefi   refim   VDD     pmos_lvt l=21n nfin=8   $ always on
Nrefgia  refgim  gi      VDD     VDD     pmos_lvt l=21n nfin=28  $ off with GEAR
Nrefgib  prefi   gi      refgim  VDD     pmos_lvt l=21n nfin=28  $ off with GEAR
Nign     gi      gearb   prefi   VSS     nmos_lvt l=21n nfin=1   $ gate to the diode
Nigp     gi      GEAR    prefi   VDD     pmos_lvt l=21n nfin=1   $ gate to the diode
Nigu     gi      gearb   VDD     VDD     pmos_lvt l=21n nfin=1   $ gate to VDD with GEAR
Ncprefi  VDD     prefi   VDD     VDD     pmos_lvt l=21n nfin=20  $ gate cap to VDD, about 1 fF

* NMOS tail biases that follow the control current and gear
Ntlppa   tlppm   prefp   VDD     VDD     pmos_lvt l=21n nfin=2  $ Ip/32
Ntlppb   ntailp  prefp   tlppm   VDD     pmos_lvt l=21n nfin=2  $ Ip/32
Ntlnp    ntailp  ntailp  VSS     VSS     nmos_lvt l=21n nfin=4  $ sink density
Ntlpia   tlpim   prefi   VDD     VDD     pmos_lvt l=21n nfin=2  $ Ii/4
Ntlpib   ntaili  prefi   tlpim   VDD     pmos_lvt l=21n nfin=2  $ Ii/4
Ntlni    ntaili  ntaili  VSS     VSS     nmos_lvt l=21n nfin=4  $ sink density

Cw_ctldm  ctldm  VSS    {cwire}
Cw_ctlpm  ctlpm  VSS    {cwire}
Cw_ctlim  ctlim  VSS    {cwire}
Cw_gearb  gearb  VSS    {cwire}
Cw_refpm  refpm  VSS    {cwire}
Cw_refgpm refgpm VSS    {cwire}
Cw_prefp  prefp  VSS    {cwire}
Cw_gp     gp     VSS    {cwire}
Cw_refim  refim  VSS    {cwire}
Cw_refgim refgim VSS    {cwire}
Cw_prefi  prefi  VSS    {cwire}
Cw_gi     gi     VSS    {cwire}
Cw_tlppm  tlppm  VSS    {cwire}
Cw_ntailp ntailp VSS    {cwire}
Cw_tlpim  tlpim  VSS    {cwire}
Cw_ntaili ntaili VSS    {cwire}

* ---------------------------------------------------------------------------
* Hold decode
* ---------------------------------------------------------------------------
Nh0bn    h0b     HOLD0   VSS     VSS     nmos_lvt l=21n nfin=1  $ minimum inverter
Nh0bp    h0b     HOLD0   VDD     VDD     pmos_lvt l=21n nfin=1  $ minimum inverter
Nh1bn    h1b     HOLD1   VSS     VSS     nmos_lvt l=21n nfin=1  $ minimum inverter
Nh1bp    h1b     HOLD1   VDD     VDD     pmos_lvt l=21n nfin=1  $ minimum inverter
Nrunn1   run     HOLD0   VSS     VSS     nmos_lvt l=21n nfin=1  $ NOR of the hold bits
Nrunn2   run     HOLD1   VSS     VSS     nmos_lvt l=21n nfin=1  $ matched to Nrunn1
Nrunp1   runp    HOLD0   VDD     VDD     pmos_lvt l=21n nfin=2  $ stacked pull-up
Nrunp2   run     HOLD1   runp    VDD     pmos_lvt l=21n nfin=2  $ stacked pull-up
Nstopn   stop    run     VSS     VSS     nmos_lvt l=21n nfin=1  $ minimum inverter
Nstopp   stop    run     VDD     VDD     pmos_lvt l=21n nfin=1  $ minimum inverter

Cw_h0b    h0b    VSS    {cwire}
Cw_h1b    h1b    VSS    {cwire}
Cw_run    run    VSS    {cwire}
Cw_runp   runp   VSS    {cwire}
Cw_stop   stop   VSS    {cwire}

* ---------------------------------------------------------------------------
* Proportional pump
* ---------------------------------------------------------------------------

* current sources, low density for headroom
Npupa    pupm    prefp   VDD     VDD     pmos_lvt l=21n nfin={pfin}  $ Ip
Npupb    sup     prefp   pupm    VDD     pmos_lvt l=21n nfin={pfin}  $ Ip
Npdna    pdnm    nbp     VSS     VSS     nmos_lvt l=21n nfin={pfin}  $ matched to Npupa
Npdnb    sdp     nbp     pdnm    VSS     nmos_lvt l=21n nfin={pfin}  $ matched to Npupb

* down bias from an eighth-scale replica held at VMID
* VP spends the locked cycle within a few mV of VMID, so the match is made
* there. Most of the diode current is a fixed copy of prefp, and the pair only
* trims it, so the loop has one high-impedance node (repp) and stays stable.
Nqupa    qupm    prefp   VDD     VDD     pmos_lvt l=21n nfin={pfin/8}    $ Ip/8
Nqupb    qsu     prefp   qupm    VDD     pmos_lvt l=21n nfin={pfin/8}    $ Ip/8
Nque     qsue    VSS     qsu     VDD     pmos_lvt l=21n nfin=2           $ enable, always on
Nquo     repp    VSS     qsue    VDD     pmos_lvt l=21n nfin=2           $ steering, always on
Nqdo     repp    VDD     qsde    VSS     nmos_lvt l=21n nfin=2           $ steering, always on
Nqde     qsde    VDD     qsd     VSS     nmos_lvt l=21n nfin=2           $ enable, always on
Nqdna    qdnm    nbp     VSS     VSS     nmos_lvt l=21n nfin={pfin/8}    $ Ip/8, matched to Npdna
Nqdnb    qsd     nbp     qdnm    VSS     nmos_lvt l=21n nfin={pfin/8}    $ Ip/8, matched to Npdnb
Nnbpa    nbpm    nbp     VSS     VSS     nmos_lvt l=21n nfin={pfin/8}    $ diode at sink density
Nnbpb    nbp     nbp     nbpm    VSS     nmos_lvt l=21n nfin={pfin/8}    $ diode at sink density
Npfxa    pfxm    prefp   VDD     VDD     pmos_lvt l=21n nfin={pfin/8-2}  $ all but the trim
Npfxb    nbp     prefp   pfxm    VDD     pmos_lvt l=21n nfin={pfin/8-2}  $ all but the trim
Npan1    VDD     VMID    ptn     VSS     nmos_lvt l=21n nfin=4           $ trim pair
Npan2    pa      repp    ptn     VSS     nmos_lvt l=21n nfin=4           $ matched to Npan1
Npal1    pa      pa      VDD     VDD     pmos_lvt l=21n nfin=1           $ trim mirror
Npal2    nbp     pa      VDD     VDD     pmos_lvt l=21n nfin=1           $ trim into the diode
Npat     ptn     ntailp  VSS     VSS     nmos_lvt l=21n nfin=8           $ Ip/16, trim range follows gear
Ncrpn    VSS     repp    VSS     VSS     nmos_lvt l=21n nfin=40          $ dominant pole, about 1.7 fF

* enables
Npue     supe    stop    sup     VDD     pmos_lvt l=21n nfin=16  $ sized for 90 uA in gear
Npub     dump    run     sup     VDD     pmos_lvt l=21n nfin=4   $ hold path to the dummy
Npde     sdp     run     sdpe    VSS     nmos_lvt l=21n nfin=16  $ sized for 90 uA in gear
Npdb     sdp     stop    dump    VSS     nmos_lvt l=21n nfin=4   $ hold path to the dummy

* steering
Npuo     VP      UPB     supe    VDD     pmos_lvt l=21n nfin=16  $ sized for 90 uA in gear
Npud     dump    UP      supe    VDD     pmos_lvt l=21n nfin=16  $ matched to Npuo
Npdo     VP      DN      sdpe    VSS     nmos_lvt l=21n nfin=16  $ same gate charge as the PMOS
Npdd     dump    DNB     sdpe    VSS     nmos_lvt l=21n nfin=16  $ matched to Npdo

Cw_pupm   pupm   VSS    {cwire}
Cw_sup    sup    VSS    {cwire}
Cw_pdnm   pdnm   VSS    {cwire}
Cw_sdp    sdp    VSS    {cwire}
Cw_nbpm   nbpm   VSS    {cwire}
Cw_nbp    nbp    VSS    {cwire}
Cw_qupm   qupm   VSS    {cwire}
Cw_qsu    qsu    VSS    {cwire}
Cw_qsue   qsue   VSS    {cwire}
Cw_repp   repp   VSS    {cwire}
Cw_qsde   qsde   VSS    {cwire}
Cw_qdnm   qdnm   VSS    {cwire}
Cw_qsd    qsd    VSS    {cwire}
Cw_pfxm   pfxm   VSS    {cwire}
Cw_pa     pa     VSS    {cwire}
Cw_ptn    ptn    VSS    {cwire}
Cw_supe   supe   VSS    {cwire}
Cw_sdpe   sdpe   VSS    {cwire}

* ---------------------------------------------------------------------------
* Integral pump
* ---------------------------------------------------------------------------
Niupa    iupm    prefi   VDD     VDD     pmos_lvt l=21n nfin={ifin}  $ Ii
Niupb    sui     prefi   iupm    VDD     pmos_lvt l=21n nfin={ifin}  $ Ii
Nidna    idnm    nbi     VSS     VSS     nmos_lvt l=21n nfin={ifin}  $ set by the replica loop
Nidnb    sdi     nbi     idnm    VSS     nmos_lvt l=21n nfin={ifin}  $ set by the replica loop

* enables
Niue     suie    stop    sui     VDD     pmos_lvt l=21n nfin=8  $ small drop at 5 Ii near the rails
Niub     dumi    run     sui     VDD     pmos_lvt l=21n nfin=2  $ hold path to the dummy
Nide     sdi     run     sdie    VSS     nmos_lvt l=21n nfin=8  $ small drop at 5 Ii near the rails
Nidb     sdi     stop    dumi    VSS     nmos_lvt l=21n nfin=2  $ hold path to the dummy

* steering
Niuo     VI      UPB     suie    VDD     pmos_lvt l=21n nfin=8  $ small drop at 5 Ii near the rails
Niud     dumi    UP      suie    VDD     pmos_lvt l=21n nfin=8  $ matched to Niuo
Nido     VI      DN      sdie    VSS     nmos_lvt l=21n nfin=8  $ small drop at 5 Ii near the rails
Nidd     dumi    DNB     sdie    VSS     nmos_lvt l=21n nfin=8  $ matched to Nido

Cw_iupm   iupm   VSS    {cwire}
Cw_sui    sui    VSS    {cwire}
Cw_idnm   idnm   VSS    {cwire}
Cw_sdi    sdi    VSS    {cwire}
Cw_suie   suie   VSS    {cwire}
Cw_sdie   sdie   VSS    {cwire}

* ---------------------------------------------------------------------------
* Integral current match
* ---------------------------------------------------------------------------

* A quarter-scale replica of the integral path, switches included, is held at
* VI by adjusting nbi, so the down current equals the up current at whatever
* voltage VI sits.
Nrupa    rupm    prefi   VDD     VDD     pmos_lvt l=21n nfin={ifin/4}  $ Ii/4
Nrupb    rsu     prefi   rupm    VDD     pmos_lvt l=21n nfin={ifin/4}  $ Ii/4
Nrue     rsue    VSS     rsu     VDD     pmos_lvt l=21n nfin=2         $ enable, always on
Nruo     rep     VSS     rsue    VDD     pmos_lvt l=21n nfin=2         $ steering, always on
Nrdo     rep     VDD     rsde    VSS     nmos_lvt l=21n nfin=2         $ steering, always on
Nrde     rsde    VDD     rsd     VSS     nmos_lvt l=21n nfin=2         $ enable, always on
Nrdna    rdnm    nbi     VSS     VSS     nmos_lvt l=21n nfin={ifin/4}  $ Ii/4, matched to Nidna
Nrdnb    rsd     nbi     rdnm    VSS     nmos_lvt l=21n nfin={ifin/4}  $ Ii/4, matched to Nidnb

* The diode takes a fixed copy of prefi, and each input pair steers its tail
* into or out of it through mirrors on both of its drains, so either pair
* alone covers the whole trim range. The mirrors' gain of 4 keeps the replica
* within a few mV of VI where the up source leaves saturation. Both pairs run in parallel, so the loop
* works with VI near either rail at 0.665 V while the other pair is off.
Nnbia    nbim    nbi     VSS     VSS     nmos_lvt l=21n nfin=4   $ sink density
Nnbib    nbi     nbi     nbim    VSS     nmos_lvt l=21n nfin=4   $ sink density
Nifxa    ifxm    prefi   VDD     VDD     pmos_lvt l=21n nfin=4   $ fixed part, Ii/2
Nifxb    nbi     prefi   ifxm    VDD     pmos_lvt l=21n nfin=4   $ fixed part, Ii/2
Nman1    mc      VI      mtn     VSS     nmos_lvt l=21n nfin=4   $ wide for low Vgs
Nman2    ma      rep     mtn     VSS     nmos_lvt l=21n nfin=4   $ matched to Nman1
Nmal1    ma      ma      VDD     VDD     pmos_lvt l=21n nfin=1   $ trim mirror
Nmal2    nbi     ma      VDD     VDD     pmos_lvt l=21n nfin=4   $ trim into the diode, gain 4
Nmcl1    mc      mc      VDD     VDD     pmos_lvt l=21n nfin=1   $ matched to Nmal1
Nmcl2    md      mc      VDD     VDD     pmos_lvt l=21n nfin=1   $ matched to Nmcl1
Nmdl1    md      md      VSS     VSS     nmos_lvt l=21n nfin=1   $ turns the trim around
Nmdl2    nbi     md      VSS     VSS     nmos_lvt l=21n nfin=4   $ trim out of the diode, gain 4
Nmat     mtn     ntaili  VSS     VSS     nmos_lvt l=21n nfin=4   $ Ii/4, half the diode current
Nmap1    me      VI      mtp     VDD     pmos_lvt l=21n nfin=4   $ wide for low Vsg
Nmap2    mb      rep     mtp     VDD     pmos_lvt l=21n nfin=4   $ matched to Nmap1
Nmbl1    mb      mb      VSS     VSS     nmos_lvt l=21n nfin=1   $ trim mirror
Nmbl2    nbi     mb      VSS     VSS     nmos_lvt l=21n nfin=4   $ trim out of the diode, gain 4
Nmel1    me      me      VSS     VSS     nmos_lvt l=21n nfin=1   $ matched to Nmbl1
Nmel2    mf      me      VSS     VSS     nmos_lvt l=21n nfin=1   $ matched to Nmel1
Nmfl1    mf      mf      VDD     VDD     pmos_lvt l=21n nfin=1   $ turns the trim around
Nmfl2    nbi     mf      VDD     VDD     pmos_lvt l=21n nfin=4   $ trim into the diode, gain 4
Nmbta    mbtm    prefi   VDD     VDD     pmos_lvt l=21n nfin=2   $ Ii/4, half the diode current
Nmbtb    mtp     prefi   mbtm    VDD     pmos_lvt l=21n nfin=2   $ Ii/4, half the diode current
Ncrep    VSS     rep     VSS     VSS     nmos_lvt l=21n nfin=40  $ dominant pole, about 1.7 fF

Cw_rupm   rupm   VSS    {cwire}
Cw_rsu    rsu    VSS    {cwire}
Cw_rsue   rsue   VSS    {cwire}
Cw_rep    rep    VSS    {cwire}
Cw_rsde   rsde   VSS    {cwire}
Cw_rdnm   rdnm   VSS    {cwire}
Cw_rsd    rsd    VSS    {cwire}
Cw_nbim   nbim   VSS    {cwire}
Cw_nbi    nbi    VSS    {cwire}
Cw_ifxm   ifxm   VSS    {cwire}
Cw_ma     ma     VSS    {cwire}
Cw_mtn    mtn    VSS    {cwire}
Cw_mb     mb     VSS    {cwire}
Cw_mbtm   mbtm   VSS    {cwire}
Cw_mtp    mtp    VSS    {cwire}
Cw_mc     mc     VSS    {cwire}
Cw_md     md     VSS    {cwire}
Cw_me     me     VSS    {cwire}
Cw_mf     mf     VSS    {cwire}

* ---------------------------------------------------------------------------
* Dummy buffers
* ---------------------------------------------------------------------------

* Unity-gain followers with both input pairs. Their tails copy the pump
* current, so each can carry its whole pump current while one switch is off.

* integral dummy at VI
Nbin1    bia     VI      bitn    VSS     nmos_lvt l=21n nfin=4       $ follower pair
Nbin2    dumi    dumi    bitn    VSS     nmos_lvt l=21n nfin=4       $ matched to Nbin1
Nbil1a   bil1m   bia     VDD     VDD     pmos_lvt l=21n nfin=4       $ mirror load
Nbil1b   bia     bia     bil1m   VDD     pmos_lvt l=21n nfin=4       $ mirror load
Nbil2a   bil2m   bia     VDD     VDD     pmos_lvt l=21n nfin=4       $ matched to Nbil1a
Nbil2b   dumi    bia     bil2m   VDD     pmos_lvt l=21n nfin=4       $ matched to Nbil1b
Nbita    bitm    nbi     VSS     VSS     nmos_lvt l=21n nfin={ifin}  $ Ii
Nbitb    bitn    nbi     bitm    VSS     nmos_lvt l=21n nfin={ifin}  $ Ii
Nbip1    bib     VI      bitp    VDD     pmos_lvt l=21n nfin=4       $ follower pair
Nbip2    dumi    dumi    bitp    VDD     pmos_lvt l=21n nfin=4       $ matched to Nbip1
Nbim1a   bim1m   bib     VSS     VSS     nmos_lvt l=21n nfin=4       $ mirror load
Nbim1b   bib     bib     bim1m   VSS     nmos_lvt l=21n nfin=4       $ mirror load
Nbim2a   bim2m   bib     VSS     VSS     nmos_lvt l=21n nfin=4       $ matched to Nbim1a
Nbim2b   dumi    bib     bim2m   VSS     nmos_lvt l=21n nfin=4       $ matched to Nbim1b
Nbipta   biptm   prefi   VDD     VDD     pmos_lvt l=21n nfin={ifin}  $ Ii
Nbiptb   bitp    prefi   biptm   VDD     pmos_lvt l=21n nfin={ifin}  $ Ii
Ncdumi   VSS     dumi    VSS     VSS     nmos_lvt l=21n nfin=40      $ holds the dummy over a pulse, about 1.7 fF

Cw_dumi   dumi   VSS    {cwire}
Cw_bil1m  bil1m  VSS    {cwire}
Cw_bil2m  bil2m  VSS    {cwire}
Cw_bia    bia    VSS    {cwire}
Cw_bitm   bitm   VSS    {cwire}
Cw_bitn   bitn   VSS    {cwire}
Cw_bim1m  bim1m  VSS    {cwire}
Cw_bim2m  bim2m  VSS    {cwire}
Cw_bib    bib    VSS    {cwire}
Cw_biptm  biptm  VSS    {cwire}
Cw_bitp   bitp   VSS    {cwire}

* proportional dummy at VP
Nbpn1    bpa     VP      bptn    VSS     nmos_lvt l=21n nfin=8         $ follower pair
Nbpn2    dump    dump    bptn    VSS     nmos_lvt l=21n nfin=8         $ matched to Nbpn1
Nbpl1a   bpl1m   bpa     VDD     VDD     pmos_lvt l=21n nfin=8         $ mirror load
Nbpl1b   bpa     bpa     bpl1m   VDD     pmos_lvt l=21n nfin=8         $ mirror load
Nbpl2a   bpl2m   bpa     VDD     VDD     pmos_lvt l=21n nfin=8         $ matched to Nbpl1a
Nbpl2b   dump    bpa     bpl2m   VDD     pmos_lvt l=21n nfin=8         $ matched to Nbpl1b
Nbpta    bptm    nbp     VSS     VSS     nmos_lvt l=21n nfin={pfin/2}  $ Ip/2
Nbptb    bptn    nbp     bptm    VSS     nmos_lvt l=21n nfin={pfin/2}  $ Ip/2
Nbpp1    bpb     VP      bptp    VDD     pmos_lvt l=21n nfin=8         $ follower pair
Nbpp2    dump    dump    bptp    VDD     pmos_lvt l=21n nfin=8         $ matched to Nbpp1
Nbpm1a   bpm1m   bpb     VSS     VSS     nmos_lvt l=21n nfin=8         $ mirror load
Nbpm1b   bpb     bpb     bpm1m   VSS     nmos_lvt l=21n nfin=8         $ mirror load
Nbpm2a   bpm2m   bpb     VSS     VSS     nmos_lvt l=21n nfin=8         $ matched to Nbpm1a
Nbpm2b   dump    bpb     bpm2m   VSS     nmos_lvt l=21n nfin=8         $ matched to Nbpm1b
Nbppta   bpptm   prefp   VDD     VDD     pmos_lvt l=21n nfin={pfin/2}  $ Ip/2
Nbpptb   bptp    prefp   bpptm   VDD     pmos_lvt l=21n nfin={pfin/2}  $ Ip/2
Ncdump   VSS     dump    VSS     VSS     nmos_lvt l=21n nfin=80        $ holds the dummy over a pulse, about 3.4 fF

Cw_dump   dump   VSS    {cwire}
Cw_bpl1m  bpl1m  VSS    {cwire}
Cw_bpl2m  bpl2m  VSS    {cwire}
Cw_bpa    bpa    VSS    {cwire}
Cw_bptm   bptm   VSS    {cwire}
Cw_bptn   bptn   VSS    {cwire}
Cw_bpm1m  bpm1m  VSS    {cwire}
Cw_bpm2m  bpm2m  VSS    {cwire}
Cw_bpb    bpb    VSS    {cwire}
Cw_bpptm  bpptm  VSS    {cwire}
Cw_bptp   bptp   VSS    {cwire}

* ---------------------------------------------------------------------------
* VI hold levels
* ---------------------------------------------------------------------------

* The ends of VI's range are taken from diodes at 10 uA a fin, where the
* bias cell's PTAT current cancels most of the threshold drift (the low
* diode sits at 0.382 to 0.390 V over the three corners). Resistor ratios
* scale each drop to 0.2 V, and the ratio holds over the resistor spread.
Nhref1   hpb     IBP     hrm     VSS     nmos_lvt l=21n nfin=2  $ 10 uA from IBP, stacked as its diode
Nhref2   hrm     IBP     VSS     VSS     nmos_lvt l=21n nfin=2  $ 10 uA from IBP, stacked as its diode
Nhrefpa  hrefpm  hpb     VDD     VDD     pmos_lvt l=21n nfin=2  $ mirror diode
Nhrefpb  hpb     hpb     hrefpm  VDD     pmos_lvt l=21n nfin=2  $ mirror diode
Nlosa    losm    hpb     VDD     VDD     pmos_lvt l=21n nfin=6  $ 30 uA into the low diode
Nlosb    lod     hpb     losm    VDD     pmos_lvt l=21n nfin=6  $ 30 uA into the low diode
Nlod     lod     lod     VSS     VSS     nmos_lvt l=21n nfin=2  $ 10 uA a fin
Rlo1    lod    tpl    {19.5k*rscale}
Rlo2    tpl    VSS    {20.5k*rscale}
Nhis1    hid     IBP     him     VSS     nmos_lvt l=21n nfin=6  $ 30 uA out of the high diode
Nhis2    him     IBP     VSS     VSS     nmos_lvt l=21n nfin=6  $ 30 uA out of the high diode
Nhid     hid     hid     VDD     VDD     pmos_lvt l=21n nfin=2  $ 10 uA a fin
Rhi1    VDD    tph    {18.9k*rscale}
Rhi2    tph    hid    {21.1k*rscale}

* level select, HOLD0 picks the top
Nselp    tap     h0b     tph     VDD     pmos_lvt l=21n nfin=1  $ passes the top level
Nseln    tap     h0b     tpl     VSS     nmos_lvt l=21n nfin=1  $ passes the bottom level

* target, VMID while HOLD1 is low
Nmidn    tgt     h1b     VMID    VSS     nmos_lvt l=21n nfin=2  $ transmission gate
Nmidp    tgt     HOLD1   VMID    VDD     pmos_lvt l=21n nfin=2  $ transmission gate
Ntapn    tgt     HOLD1   tap     VSS     nmos_lvt l=21n nfin=1  $ transmission gate
Ntapp    tgt     h1b     tap     VDD     pmos_lvt l=21n nfin=1  $ transmission gate

* onto VI whenever the pumps stop
Nvin     VI      stop    tgt     VSS     nmos_lvt l=21n nfin=2  $ transmission gate
Nvip     VI      run     tgt     VDD     pmos_lvt l=21n nfin=2  $ transmission gate

Cw_hpb    hpb    VSS    {cwire}
Cw_hrm    hrm    VSS    {cwire}
Cw_hrefpm hrefpm VSS    {cwire}
Cw_losm   losm   VSS    {cwire}
Cw_lod    lod    VSS    {cwire}
Cw_him    him    VSS    {cwire}
Cw_hid    hid    VSS    {cwire}
Cw_tph    tph    VSS    {cwire}
Cw_tpl    tpl    VSS    {cwire}
Cw_tap    tap    VSS    {cwire}
Cw_tgt    tgt    VSS    {cwire}
.ends pump
