* ---------------------------------------------------------------------------
* vco.sp  Pseudo-differential current-starved ring oscillator
* ---------------------------------------------------------------------------

.subckt vco VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL

* ---------------------------------------------------------------------------
* Control current sum
* ---------------------------------------------------------------------------

* control diode and NMOS rail
Nctla      ctlm     ctl      VDD      VDD  pmos_lvt l=21n nfin=256 $ sums band and gm currents
Nctlb      ctl      ctl      ctlm     VDD  pmos_lvt l=21n nfin=256 $ matched to Nctla
Nvbnsrca   vbnm     ctl      VDD      VDD  pmos_lvt l=21n nfin=32  $ 1/8 of control current
Nvbnsrcb   vbn      ctl      vbnm     VDD  pmos_lvt l=21n nfin=32  $ matched to Nvbnsrca
Nvbna      vbnd     vbn      VSS      VSS  nmos_lvt l=21n nfin=32  $ footer reference
Nvbnb      vbn      vbn      vbnd     VSS  nmos_lvt l=21n nfin=32  $ matched to Nvbna

* pump copy of the control current
Nictla     ictlm    ctl      VDD      VDD  pmos_lvt l=21n nfin=4   $ 1/64 of control current
Nictlb     ICTL     ctl      ictlm    VDD  pmos_lvt l=21n nfin=4   $ matched to Nictla

* band current, (16 + code) units of 5 fins
Nsw_fix    ctl      VDD      band_fix VSS  nmos_lvt l=21n nfin=80  $ always-on switch matches the coded legs
Nband_fixa bfixm    IBV      VSS      VSS  nmos_lvt l=21n nfin=80  $ 16 units at 8 uA a fin
Nband_fixb band_fix IBV      bfixm    VSS  nmos_lvt l=21n nfin=80  $ matched to Nband_fixa
Nsw_b0     ctl      B0       band_b0  VSS  nmos_lvt l=21n nfin=5   $ switch scaled with its leg
Nband_b0a  bb0m     IBV      VSS      VSS  nmos_lvt l=21n nfin=5   $ 1 unit
Nband_b0b  band_b0  IBV      bb0m     VSS  nmos_lvt l=21n nfin=5   $ matched to Nband_b0a
Nsw_b1     ctl      B1       band_b1  VSS  nmos_lvt l=21n nfin=10  $ switch scaled with its leg
Nband_b1a  bb1m     IBV      VSS      VSS  nmos_lvt l=21n nfin=10  $ 2 units
Nband_b1b  band_b1  IBV      bb1m     VSS  nmos_lvt l=21n nfin=10  $ matched to Nband_b1a
Nsw_b2     ctl      B2       band_b2  VSS  nmos_lvt l=21n nfin=20  $ switch scaled with its leg
Nband_b2a  bb2m     IBV      VSS      VSS  nmos_lvt l=21n nfin=20  $ 4 units
Nband_b2b  band_b2  IBV      bb2m     VSS  nmos_lvt l=21n nfin=20  $ matched to Nband_b2a
Nsw_b3     ctl      B3       band_b3  VSS  nmos_lvt l=21n nfin=40  $ switch scaled with its leg
Nband_b3a  bb3m     IBV      VSS      VSS  nmos_lvt l=21n nfin=40  $ 8 units
Nband_b3b  band_b3  IBV      bb3m     VSS  nmos_lvt l=21n nfin=40  $ matched to Nband_b3a

* PMOS tail bias
Npbsrca    pbsm     IBV      VSS      VSS  nmos_lvt l=21n nfin=10  $ 80 uA
Npbsrcb    pb       IBV      pbsm     VSS  nmos_lvt l=21n nfin=10  $ matched to Npbsrca
Npba       pbm      pb       VDD      VDD  pmos_lvt l=21n nfin=10  $ PMOS tail reference
Npbb       pb       pb       pbm      VDD  pmos_lvt l=21n nfin=10  $ matched to Npba

* fold of the PMOS pair outputs
Nfolda     foldm    fold     VSS      VSS  nmos_lvt l=21n nfin=16  $ fold diode
Nfoldb     fold     fold     foldm    VSS  nmos_lvt l=21n nfin=16  $ matched to Nfolda
Nfoldouta  foldom   fold     VSS      VSS  nmos_lvt l=21n nfin=28  $ gain 1.75 evens the low VI slope
Nfoldoutb  ctl      fold     foldom   VSS  nmos_lvt l=21n nfin=28  $ matched to Nfoldouta

* ---------------------------------------------------------------------------
* VI transconductor
* ---------------------------------------------------------------------------

* NMOS pair, active at high VI
Nvin_a     ctl      VI       vins     VSS  nmos_lvt l=21n nfin=40  $ 1:4 offsets the pair towards high VI
Nvin_b     VDD      VMID     vins     VSS  nmos_lvt l=21n nfin=160 $ wide so the tail keeps headroom
Nvin_ta    vintm    IBV      VSS      VSS  nmos_lvt l=21n nfin=50  $ 400 uA tail
Nvin_tb    vins     IBV      vintm    VSS  nmos_lvt l=21n nfin=50  $ matched to Nvin_ta

* PMOS pair, active at low VI
Nvip_a     VSS      VI       vips     VDD  pmos_lvt l=21n nfin=40  $ 1:4 offsets the pair towards low VI
Nvip_b     fold     VMID     vips     VDD  pmos_lvt l=21n nfin=160 $ wide so the tail keeps headroom
Nvip_ta    viptm    pb       VDD      VDD  pmos_lvt l=21n nfin=50  $ 400 uA tail
Nvip_tb    vips     pb       viptm    VDD  pmos_lvt l=21n nfin=50  $ matched to Nvip_ta

* ---------------------------------------------------------------------------
* VP transconductor
* ---------------------------------------------------------------------------

* NMOS pair
Nvpn_a     ctl      VP       vpna     VSS  nmos_lvt l=21n nfin=32  $ gm well above 1/3k
Nvpn_b     VDD      VMID     vpnb     VSS  nmos_lvt l=21n nfin=32  $ matched to Nvpn_a
Rvpn_a     vpna     vpns     {3k*rscale}
Rvpn_b     vpnb     vpns     {3k*rscale}
Nvpn_ta    vpntm    IBV      VSS      VSS  nmos_lvt l=21n nfin=15  $ 120 uA tail limits the VP range
Nvpn_tb    vpns     IBV      vpntm    VSS  nmos_lvt l=21n nfin=15  $ matched to Nvpn_ta

* PMOS pair
Nvpp_a     VSS      VP       vppa     VDD  pmos_lvt l=21n nfin=32  $ gm well above 1/3k
Nvpp_b     fold     VMID     vppb     VDD  pmos_lvt l=21n nfin=32  $ matched to Nvpp_a
Rvpp_a     vppa     vpps     {3k*rscale}
Rvpp_b     vppb     vpps     {3k*rscale}
Nvpp_ta    vpptm    pb       VDD      VDD  pmos_lvt l=21n nfin=15  $ 120 uA tail
Nvpp_tb    vpps     pb       vpptm    VDD  pmos_lvt l=21n nfin=15  $ matched to Nvpp_ta

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------

* stage 1, sides swapped at the input
Nhdr_p1a   hp1      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ 56/256 of control current
Nhdr_p1b   tp1      ctl      hp1      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nftr_p1a   gp1      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matches the header
Nftr_p1b   fp1      vbn      gp1      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Ninvp_p1   p1       n4       tp1      VDD  pmos_lvt l=21n nfin=48  $ strong, so the rails starve it
Ninvn_p1   p1       n4       fp1      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvp_p1, starved by its footer
Nlatp_p1   p1       n1       lt1      VDD  pmos_lvt l=21n nfin=24  $ cross-coupled latch at half the inverter
Nlatn_p1   p1       n1       lf1      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nhdr_n1a   hn1      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_n1b   tn1      ctl      hn1      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_n1a   gn1      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_n1b   fn1      vbn      gn1      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_n1   n1       p4       tn1      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_n1   n1       p4       fn1      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_n1   n1       p1       lt1      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_n1   n1       p1       lf1      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nlhdr1a    lh1      ctl      VDD      VDD  pmos_lvt l=21n nfin=19  $ latch at a third of the stage current
Nlhdr1b    lt1      ctl      lh1      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1a
Nlftr1a    lg1      vbn      VSS      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlhdr1a
Nlftr1b    lf1      vbn      lg1      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1a

* stage 2
Nhdr_p2a   hp2      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_p2b   tp2      ctl      hp2      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_p2a   gp2      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_p2b   fp2      vbn      gp2      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_p2   p2       p1       tp2      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_p2   p2       p1       fp2      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_p2   p2       n2       lt2      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_p2   p2       n2       lf2      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nhdr_n2a   hn2      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_n2b   tn2      ctl      hn2      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_n2a   gn2      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_n2b   fn2      vbn      gn2      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_n2   n2       n1       tn2      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_n2   n2       n1       fn2      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_n2   n2       p2       lt2      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_n2   n2       p2       lf2      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nlhdr2a    lh2      ctl      VDD      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1a
Nlhdr2b    lt2      ctl      lh2      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1b
Nlftr2a    lg2      vbn      VSS      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1a
Nlftr2b    lf2      vbn      lg2      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1b

* stage 3
Nhdr_p3a   hp3      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_p3b   tp3      ctl      hp3      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_p3a   gp3      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_p3b   fp3      vbn      gp3      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_p3   p3       p2       tp3      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_p3   p3       p2       fp3      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_p3   p3       n3       lt3      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_p3   p3       n3       lf3      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nhdr_n3a   hn3      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_n3b   tn3      ctl      hn3      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_n3a   gn3      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_n3b   fn3      vbn      gn3      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_n3   n3       n2       tn3      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_n3   n3       n2       fn3      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_n3   n3       p3       lt3      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_n3   n3       p3       lf3      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nlhdr3a    lh3      ctl      VDD      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1a
Nlhdr3b    lt3      ctl      lh3      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1b
Nlftr3a    lg3      vbn      VSS      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1a
Nlftr3b    lf3      vbn      lg3      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1b

* stage 4
Nhdr_p4a   hp4      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_p4b   tp4      ctl      hp4      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_p4a   gp4      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_p4b   fp4      vbn      gp4      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_p4   p4       p3       tp4      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_p4   p4       p3       fp4      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_p4   p4       n4       lt4      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_p4   p4       n4       lf4      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nhdr_n4a   hn4      ctl      VDD      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1a
Nhdr_n4b   tn4      ctl      hn4      VDD  pmos_lvt l=21n nfin=56  $ matched to Nhdr_p1b
Nftr_n4a   gn4      vbn      VSS      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1a
Nftr_n4b   fn4      vbn      gn4      VSS  nmos_lvt l=21n nfin=56  $ matched to Nftr_p1b
Ninvp_n4   n4       n3       tn4      VDD  pmos_lvt l=21n nfin=48  $ matched to Ninvp_p1
Ninvn_n4   n4       n3       fn4      VSS  nmos_lvt l=21n nfin=48  $ matched to Ninvn_p1
Nlatp_n4   n4       p4       lt4      VDD  pmos_lvt l=21n nfin=24  $ matched to Nlatp_p1
Nlatn_n4   n4       p4       lf4      VSS  nmos_lvt l=21n nfin=24  $ matched to Nlatn_p1
Nlhdr4a    lh4      ctl      VDD      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1a
Nlhdr4b    lt4      ctl      lh4      VDD  pmos_lvt l=21n nfin=19  $ matched to Nlhdr1b
Nlftr4a    lg4      vbn      VSS      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1a
Nlftr4b    lf4      vbn      lg4      VSS  nmos_lvt l=21n nfin=19  $ matched to Nlftr1b

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* latch sense, stages 1 and 2
Nsen_p1    sx1      p1       VDD      VDD  pmos_lvt l=21n nfin=1   $ weak, conducts fully only when latched
Nsen_n1    det      n1       sx1      VDD  pmos_lvt l=21n nfin=1   $ matched to Nsen_p1
Nsen_p2    sx2      p2       VDD      VDD  pmos_lvt l=21n nfin=1   $ matched to Nsen_p1
Nsen_n2    det      n2       sx2      VDD  pmos_lvt l=21n nfin=1   $ matched to Nsen_p1
Ndet_pda   detm     vbn      VSS      VSS  nmos_lvt l=21n nfin=2   $ bleeds the crossing pulses
Ndet_pdb   det      vbn      detm     VSS  nmos_lvt l=21n nfin=2   $ matched to Ndet_pda
Ndet_cap   VSS      det      VSS      VSS  nmos_lvt l=21n nfin=32  $ filters the crossing pulses
Ndetb_p    detb     det      VDD      VDD  pmos_lvt l=21n nfin=4   $ drives the kicker gates firmly
Ndetb_n    detb     det      VSS      VSS  nmos_lvt l=21n nfin=4   $ matched to Ndetb_p
Nkon_p     kon      detb     VDD      VDD  pmos_lvt l=21n nfin=4   $ matched to Ndetb_p
Nkon_n     kon      detb     VSS      VSS  nmos_lvt l=21n nfin=4   $ matched to Ndetb_p

* differential kick
Nkick_p1   p1       detb     VDD      VDD  pmos_lvt l=21n nfin=16  $ beats the starved stage pull-down
Nkick_p2   p2       detb     VDD      VDD  pmos_lvt l=21n nfin=16  $ matched to Nkick_p1
Nkick_n1   n1       kon      VSS      VSS  nmos_lvt l=21n nfin=16  $ beats the starved stage pull-up
Nkick_n2   n2       kon      VSS      VSS  nmos_lvt l=21n nfin=16  $ matched to Nkick_n1

* ---------------------------------------------------------------------------
* Clock buffers
* ---------------------------------------------------------------------------

* CKP from p4
Nbufp1_p4  bp4      p4       VDD      VDD  pmos_lvt l=21n nfin=2   $ fan-out of two into the second stage
Nbufn1_p4  bp4      p4       VSS      VSS  nmos_lvt l=21n nfin=2   $ matched to Nbufp1_p4
Nbufp2_p4  CKP      bp4      VDD      VDD  pmos_lvt l=21n nfin=4   $ fan-out of four into div2's clock gates
Nbufn2_p4  CKP      bp4      VSS      VSS  nmos_lvt l=21n nfin=4   $ matched to Nbufp2_p4

* CKN from n4
Nbufp1_n4  bn4      n4       VDD      VDD  pmos_lvt l=21n nfin=2   $ matched to Nbufp1_p4
Nbufn1_n4  bn4      n4       VSS      VSS  nmos_lvt l=21n nfin=2   $ matched to Nbufn1_p4
Nbufp2_n4  CKN      bn4      VDD      VDD  pmos_lvt l=21n nfin=4   $ matched to Nbufp2_p4
Nbufn2_n4  CKN      bn4      VSS      VSS  nmos_lvt l=21n nfin=4   $ matched to Nbufn2_p4

* cross coupling
Nxcp_p4    bn4      bp4      VDD      VDD  pmos_lvt l=21n nfin=1   $ weak, aligns the two crossings
Nxcn_p4    bn4      bp4      VSS      VSS  nmos_lvt l=21n nfin=1   $ matched to Nxcp_p4
Nxcp_n4    bp4      bn4      VDD      VDD  pmos_lvt l=21n nfin=1   $ matched to Nxcp_p4
Nxcn_n4    bp4      bn4      VSS      VSS  nmos_lvt l=21n nfin=1   $ matched to Nxcp_p4

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------

Cw_ctlm     ctlm     VSS {cwire}
Cw_ctl      ctl      VSS {cwire}
Cw_vbnm     vbnm     VSS {cwire}
Cw_vbn      vbn      VSS {cwire}
Cw_vbnd     vbnd     VSS {cwire}
Cw_ictlm    ictlm    VSS {cwire}
Cw_band_fix band_fix VSS {cwire}
Cw_bfixm    bfixm    VSS {cwire}
Cw_band_b0  band_b0  VSS {cwire}
Cw_bb0m     bb0m     VSS {cwire}
Cw_band_b1  band_b1  VSS {cwire}
Cw_bb1m     bb1m     VSS {cwire}
Cw_band_b2  band_b2  VSS {cwire}
Cw_bb2m     bb2m     VSS {cwire}
Cw_band_b3  band_b3  VSS {cwire}
Cw_bb3m     bb3m     VSS {cwire}
Cw_pbsm     pbsm     VSS {cwire}
Cw_pb       pb       VSS {cwire}
Cw_pbm      pbm      VSS {cwire}
Cw_foldm    foldm    VSS {cwire}
Cw_fold     fold     VSS {cwire}
Cw_foldom   foldom   VSS {cwire}
Cw_vins     vins     VSS {cwire}
Cw_vintm    vintm    VSS {cwire}
Cw_vips     vips     VSS {cwire}
Cw_viptm    viptm    VSS {cwire}
Cw_vpna     vpna     VSS {cwire}
Cw_vpnb     vpnb     VSS {cwire}
Cw_vpns     vpns     VSS {cwire}
Cw_vpntm    vpntm    VSS {cwire}
Cw_vppa     vppa     VSS {cwire}
Cw_vppb     vppb     VSS {cwire}
Cw_vpps     vpps     VSS {cwire}
Cw_vpptm    vpptm    VSS {cwire}
Cw_hp1      hp1      VSS {cwire}
Cw_tp1      tp1      VSS {cwire}
Cw_gp1      gp1      VSS {cwire}
Cw_fp1      fp1      VSS {cwire}
Cw_p1       p1       VSS {cwire}
Cw_n4       n4       VSS {cwire}
Cw_n1       n1       VSS {cwire}
Cw_lt1      lt1      VSS {cwire}
Cw_lf1      lf1      VSS {cwire}
Cw_hn1      hn1      VSS {cwire}
Cw_tn1      tn1      VSS {cwire}
Cw_gn1      gn1      VSS {cwire}
Cw_fn1      fn1      VSS {cwire}
Cw_p4       p4       VSS {cwire}
Cw_lh1      lh1      VSS {cwire}
Cw_lg1      lg1      VSS {cwire}
Cw_hp2      hp2      VSS {cwire}
Cw_tp2      tp2      VSS {cwire}
Cw_gp2      gp2      VSS {cwire}
Cw_fp2      fp2      VSS {cwire}
Cw_p2       p2       VSS {cwire}
Cw_n2       n2       VSS {cwire}
Cw_lt2      lt2      VSS {cwire}
Cw_lf2      lf2      VSS {cwire}
Cw_hn2      hn2      VSS {cwire}
Cw_tn2      tn2      VSS {cwire}
Cw_gn2      gn2      VSS {cwire}
Cw_fn2      fn2      VSS {cwire}
Cw_lh2      lh2      VSS {cwire}
Cw_lg2      lg2      VSS {cwire}
Cw_hp3      hp3      VSS {cwire}
Cw_tp3      tp3      VSS {cwire}
Cw_gp3      gp3      VSS {cwire}
Cw_fp3      fp3      VSS {cwire}
Cw_p3       p3       VSS {cwire}
Cw_n3       n3       VSS {cwire}
Cw_lt3      lt3      VSS {cwire}
Cw_lf3      lf3      VSS {cwire}
Cw_hn3      hn3      VSS {cwire}
Cw_tn3      tn3      VSS {cwire}
Cw_gn3      gn3      VSS {cwire}
Cw_fn3      fn3      VSS {cwire}
Cw_lh3      lh3      VSS {cwire}
Cw_lg3      lg3      VSS {cwire}
Cw_hp4      hp4      VSS {cwire}
Cw_tp4      tp4      VSS {cwire}
Cw_gp4      gp4      VSS {cwire}
Cw_fp4      fp4      VSS {cwire}
Cw_lt4      lt4      VSS {cwire}
Cw_lf4      lf4      VSS {cwire}
Cw_hn4      hn4      VSS {cwire}
Cw_tn4      tn4      VSS {cwire}
Cw_gn4      gn4      VSS {cwire}
Cw_fn4      fn4      VSS {cwire}
Cw_lh4      lh4      VSS {cwire}
Cw_lg4      lg4      VSS {cwire}
Cw_sx1      sx1      VSS {cwire}
Cw_det      det      VSS {cwire}
Cw_sx2      sx2      VSS {cwire}
Cw_detm     detm     VSS {cwire}
Cw_detb     detb     VSS {cwire}
Cw_kon      kon      VSS {cwire}
Cw_bp4      bp4      VSS {cwire}
Cw_bn4      bn4      VSS {cwire}

.ends vco
