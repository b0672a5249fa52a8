* ---------------------------------------------------------------------------
* vco.sp  Pseudo-differential current-starved ring oscillator
* ---------------------------------------------------------------------------

* The ring can rest in a latched state with both sides equal. Keep the latch
* at about a third of the stage current, because a stronger latch stalls the
* ring at low current and a weaker one lets the latched state win.

.subckt vco VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL

* ---------------------------------------------------------------------------
* Control current sum
* ---------------------------------------------------------------------------

* control diode and NMOS rail
Nctl      ctl      ctl  VDD      VDD pmos_lvt l=21n nfin=32  $ sums band and gm currents
Nvbnsrc   vbn      ctl  VDD      VDD pmos_lvt l=21n nfin=8   $ 1/4 of control current
Nvbn      vbn      vbn  VSS      VSS nmos_lvt l=21n nfin=8   $ footer reference

* pump copy of the control current
Nictl     ICTL     ctl  VDD      VDD pmos_lvt l=21n nfin=4   $ 1/8 of control current

* band current, (16 + code) units
Nsw_fix   ctl      VDD  band_fix VSS nmos_lvt l=21n nfin=16  $ always-on switch matches the coded legs
Nband_fix band_fix IBV  VSS      VSS nmos_lvt l=42n nfin=16  $ 5 uA a fin
Nsw_b0    ctl      B0   band_b0  VSS nmos_lvt l=21n nfin=1   $ switch scaled with its leg
Nband_b0  band_b0  IBV  VSS      VSS nmos_lvt l=42n nfin=1   $ 5 uA a fin
Nsw_b1    ctl      B1   band_b1  VSS nmos_lvt l=21n nfin=2   $ switch scaled with its leg
Nband_b1  band_b1  IBV  VSS      VSS nmos_lvt l=42n nfin=2
Nsw_b2    ctl      B2   band_b2  VSS nmos_lvt l=21n nfin=4   $ switch scaled with its leg
Nband_b2  band_b2  IBV  VSS      VSS nmos_lvt l=42n nfin=4
Nsw_b3    ctl      B3   band_b3  VSS nmos_lvt l=21n nfin=8   $ switch scaled with its leg
Nband_b3  band_b3  IBV  VSS      VSS nmos_lvt l=42n nfin=8

* PMOS tail bias
Npbsrc    pb       IBV  VSS      VSS nmos_lvt l=42n nfin=2   $ 10 uA
Npb       pb       pb   VDD      VDD pmos_lvt l=21n nfin=2   $ PMOS tail reference

* fold of the PMOS pair outputs
Nfold     fold     fold VSS      VSS nmos_lvt l=21n nfin=2
Nfoldout  ctl      fold VSS      VSS nmos_lvt l=21n nfin=3   $ gain 1.5 evens the low VI slope

* ---------------------------------------------------------------------------
* VI transconductor
* ---------------------------------------------------------------------------

* NMOS pair, active at high VI
Nvin_a    ctl      VI   vins     VSS nmos_lvt l=21n nfin=5   $ 1:4 offsets the pair towards high VI
Nvin_b    VDD      VMID vins     VSS nmos_lvt l=21n nfin=20  $ wide so the tail keeps headroom
Nvin_t    vins     IBV  VSS      VSS nmos_lvt l=42n nfin=10  $ 50 uA tail

* PMOS pair, active at low VI
Nvip_a    VSS      VI   vips     VDD pmos_lvt l=21n nfin=5   $ 1:4 offsets the pair towards low VI
Nvip_b    fold     VMID vips     VDD pmos_lvt l=21n nfin=20  $ wide so the tail keeps headroom
Nvip_t    vips     pb   VDD      VDD pmos_lvt l=21n nfin=10  $ 50 uA tail

* ---------------------------------------------------------------------------
* VP transconductor
* ---------------------------------------------------------------------------

* NMOS pair, triode degeneration
Nvpn_a    ctl      VP   vpna     VSS nmos_lvt l=21n nfin=4
Nvpn_b    VDD      VMID vpnb     VSS nmos_lvt l=21n nfin=4
Nvpn_da   vpna     VDD  vpns     VSS nmos_lvt l=42n nfin=2   $ triode degeneration
Nvpn_db   vpnb     VDD  vpns     VSS nmos_lvt l=42n nfin=2   $ triode degeneration
Nvpn_t    vpns     IBV  VSS      VSS nmos_lvt l=42n nfin=3   $ 15 uA tail limits the VP range

* PMOS pair, triode degeneration
Nvpp_a    VSS      VP   vppa     VDD pmos_lvt l=21n nfin=4
Nvpp_b    fold     VMID vppb     VDD pmos_lvt l=21n nfin=4
Nvpp_da   vppa     VSS  vpps     VDD pmos_lvt l=42n nfin=2   $ triode
Nvpp_db   vppb     VSS  vpps     VDD pmos_lvt l=42n nfin=2   $ triode
Nvpp_t    vpps     pb   VDD      VDD pmos_lvt l=21n nfin=3   $ 15 uA tail

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------

* stage 1, sides swapped at the input
Nhdr_p1   tp1      ctl  VDD      VDD pmos_lvt l=21n nfin=6   $ 3/16 of control current
Nftr_p1   fp1      vbn  VSS      VSS nmos_lvt l=21n nfin=6   $ matches the header
Ninvp_p1  p1       n4   tp1      VDD pmos_lvt l=21n nfin=6   $ strong, so the rails starve it
Ninvn_p1  p1       n4   fp1      VSS nmos_lvt l=21n nfin=6
Nlatp_p1  p1       n1   lt1      VDD pmos_lvt l=21n nfin=3   $ cross-coupled latch
Nlatn_p1  p1       n1   lf1      VSS nmos_lvt l=21n nfin=3
Nhdr_n1   tn1      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_n1   fn1      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_n1  n1       p4   tn1      VDD pmos_lvt l=21n nfin=6
Ninvn_n1  n1       p4   fn1      VSS nmos_lvt l=21n nfin=6
Nlatp_n1  n1       p1   lt1      VDD pmos_lvt l=21n nfin=3
Nlatn_n1  n1       p1   lf1      VSS nmos_lvt l=21n nfin=3
Nlhdr1    lt1      ctl  VDD      VDD pmos_lvt l=21n nfin=2   $ latch at 1/3 of stage current
Nlftr1    lf1      vbn  VSS      VSS nmos_lvt l=21n nfin=2

* stage 2
Nhdr_p2   tp2      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_p2   fp2      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_p2  p2       p1   tp2      VDD pmos_lvt l=21n nfin=6
Ninvn_p2  p2       p1   fp2      VSS nmos_lvt l=21n nfin=6
Nlatp_p2  p2       n2   lt2      VDD pmos_lvt l=21n nfin=3
Nlatn_p2  p2       n2   lf2      VSS nmos_lvt l=21n nfin=3
Nhdr_n2   tn2      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_n2   fn2      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_n2  n2       n1   tn2      VDD pmos_lvt l=21n nfin=6
Ninvn_n2  n2       n1   fn2      VSS nmos_lvt l=21n nfin=6
Nlatp_n2  n2       p2   lt2      VDD pmos_lvt l=21n nfin=3
Nlatn_n2  n2       p2   lf2      VSS nmos_lvt l=21n nfin=3
Nlhdr2    lt2      ctl  VDD      VDD pmos_lvt l=21n nfin=2
Nlftr2    lf2      vbn  VSS      VSS nmos_lvt l=21n nfin=2

* stage 3
Nhdr_p3   tp3      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_p3   fp3      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_p3  p3       p2   tp3      VDD pmos_lvt l=21n nfin=6
Ninvn_p3  p3       p2   fp3      VSS nmos_lvt l=21n nfin=6
Nlatp_p3  p3       n3   lt3      VDD pmos_lvt l=21n nfin=3
Nlatn_p3  p3       n3   lf3      VSS nmos_lvt l=21n nfin=3
Nhdr_n3   tn3      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_n3   fn3      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_n3  n3       n2   tn3      VDD pmos_lvt l=21n nfin=6
Ninvn_n3  n3       n2   fn3      VSS nmos_lvt l=21n nfin=6
Nlatp_n3  n3       p3   lt3      VDD pmos_lvt l=21n nfin=3
Nlatn_n3  n3       p3   lf3      VSS nmos_lvt l=21n nfin=3
Nlhdr3    lt3      ctl  VDD      VDD pmos_lvt l=21n nfin=2
Nlftr3    lf3      vbn  VSS      VSS nmos_lvt l=21n nfin=2

* stage 4
Nhdr_p4   tp4      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_p4   fp4      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_p4  p4       p3   tp4      VDD pmos_lvt l=21n nfin=6
Ninvn_p4  p4       p3   fp4      VSS nmos_lvt l=21n nfin=6
Nlatp_p4  p4       n4   lt4      VDD pmos_lvt l=21n nfin=3
Nlatn_p4  p4       n4   lf4      VSS nmos_lvt l=21n nfin=3
Nhdr_n4   tn4      ctl  VDD      VDD pmos_lvt l=21n nfin=6
Nftr_n4   fn4      vbn  VSS      VSS nmos_lvt l=21n nfin=6
Ninvp_n4  n4       n3   tn4      VDD pmos_lvt l=21n nfin=6
Ninvn_n4  n4       n3   fn4      VSS nmos_lvt l=21n nfin=6
Nlatp_n4  n4       p4   lt4      VDD pmos_lvt l=21n nfin=3
Nlatn_n4  n4       p4   lf4      VSS nmos_lvt l=21n nfin=3
Nlhdr4    lt4      ctl  VDD      VDD pmos_lvt l=21n nfin=2
Nlftr4    lf4      vbn  VSS      VSS nmos_lvt l=21n nfin=2

* ---------------------------------------------------------------------------
* Clock buffers
* ---------------------------------------------------------------------------

* CKP from p4
Nbufp1_p4 bp4      p4   VDD      VDD pmos_lvt l=21n nfin=1   $ sharpens the slow ring edge
Nbufn1_p4 bp4      p4   VSS      VSS nmos_lvt l=21n nfin=1
Nbufp2_p4 CKP      bp4  VDD      VDD pmos_lvt l=21n nfin=2   $ two fins, ss edges under 30 ps
Nbufn2_p4 CKP      bp4  VSS      VSS nmos_lvt l=21n nfin=2

* CKN from n4
Nbufp1_n4 bn4      n4   VDD      VDD pmos_lvt l=21n nfin=1
Nbufn1_n4 bn4      n4   VSS      VSS nmos_lvt l=21n nfin=1
Nbufp2_n4 CKN      bn4  VDD      VDD pmos_lvt l=21n nfin=2
Nbufn2_n4 CKN      bn4  VSS      VSS nmos_lvt l=21n nfin=2

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------

Cw_ctl      ctl      VSS {cwire}
Cw_vbn      vbn      VSS {cwire}
Cw_band_fix band_fix VSS {cwire}
Cw_band_b0  band_b0  VSS {cwire}
Cw_band_b1  band_b1  VSS {cwire}
Cw_band_b2  band_b2  VSS {cwire}
Cw_band_b3  band_b3  VSS {cwire}
Cw_pb       pb       VSS {cwire}
Cw_fold     fold     VSS {cwire}
Cw_vins     vins     VSS {cwire}
Cw_vips     vips     VSS {cwire}
Cw_vpna     vpna     VSS {cwire}
Cw_vpnb     vpnb     VSS {cwire}
Cw_vpns     vpns     VSS {cwire}
Cw_vppa     vppa     VSS {cwire}
Cw_vppb     vppb     VSS {cwire}
Cw_vpps     vpps     VSS {cwire}
Cw_tp1      tp1      VSS {cwire}
Cw_fp1      fp1      VSS {cwire}
Cw_p1       p1       VSS {cwire}
Cw_n4       n4       VSS {cwire}
Cw_n1       n1       VSS {cwire}
Cw_lt1      lt1      VSS {cwire}
Cw_lf1      lf1      VSS {cwire}
Cw_tn1      tn1      VSS {cwire}
Cw_fn1      fn1      VSS {cwire}
Cw_p4       p4       VSS {cwire}
Cw_tp2      tp2      VSS {cwire}
Cw_fp2      fp2      VSS {cwire}
Cw_p2       p2       VSS {cwire}
Cw_n2       n2       VSS {cwire}
Cw_lt2      lt2      VSS {cwire}
Cw_lf2      lf2      VSS {cwire}
Cw_tn2      tn2      VSS {cwire}
Cw_fn2      fn2      VSS {cwire}
Cw_tp3      tp3      VSS {cwire}
Cw_fp3      fp3      VSS {cwire}
Cw_p3       p3       VSS {cwire}
Cw_n3       n3       VSS {cwire}
Cw_lt3      lt3      VSS {cwire}
Cw_lf3      lf3      VSS {cwire}
Cw_tn3      tn3      VSS {cwire}
Cw_fn3      fn3      VSS {cwire}
Cw_tp4      tp4      VSS {cwire}
Cw_fp4      fp4      VSS {cwire}
Cw_lt4      lt4      VSS {cwire}
Cw_lf4      lf4      VSS {cwire}
Cw_tn4      tn4      VSS {cwire}
Cw_fn4      fn4      VSS {cwire}
Cw_bp4      bp4      VSS {cwire}
Cw_bn4      bn4      VSS {cwire}

.ends vco
