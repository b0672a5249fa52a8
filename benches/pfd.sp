pfd testbench
* ------------------------------------------------------------------------------------------------------------
* pfd.sp  PFD reset width, small-error gain and output skew
* ------------------------------------------------------------------------------------------------------------
.param tper=3.3333n tedge=30p rsrc=200 tstep=1p
.param t0=1n late=50p small=2p
.param tstop={t0+6*tper}

* ------------------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------------------
* The supplies ramp up from zero because the operating point at -40 C does not converge with this model set.
Vdd     vdd    0 pwl(0 0 0.5n {vdd})
Vddp    vddp   0 pwl(0 0 0.5n {vdd})
Vmid    vmid   0 {vdd/2}
Vtstep  ntstep 0 {tstep*1e12}
Rtstep  ntstep 0 1k
Vtstop  ntstop 0 {tstop*1e9}
Rtstop  ntstop 0 1k

* ------------------------------------------------------------------------------------------------------------
* Reference and feedback
* ------------------------------------------------------------------------------------------------------------
* One reference cycle a case: FB aligned, late by 50 ps, early by 50 ps, aligned, late by 2 ps, early by 2 ps.
* Each reference edge meets a FB edge within a few tens of ps, so every cycle starts from the reset state.
Vref    refs   0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
Vfb     fbs    0 pwl(0 0
+ {t0}                     0     {t0+tedge}                     {vdd}
+ {t0+0.5*tper}            {vdd} {t0+0.5*tper+tedge}            0
+ {t0+1.0*tper+late}       0     {t0+1.0*tper+late+tedge}       {vdd}
+ {t0+1.5*tper+late}       {vdd} {t0+1.5*tper+late+tedge}       0
+ {t0+2.0*tper-late}       0     {t0+2.0*tper-late+tedge}       {vdd}
+ {t0+2.5*tper-late}       {vdd} {t0+2.5*tper-late+tedge}       0
+ {t0+3.0*tper}            0     {t0+3.0*tper+tedge}            {vdd}
+ {t0+3.5*tper}            {vdd} {t0+3.5*tper+tedge}            0
+ {t0+4.0*tper+small}      0     {t0+4.0*tper+small+tedge}      {vdd}
+ {t0+4.5*tper+small}      {vdd} {t0+4.5*tper+small+tedge}      0
+ {t0+5.0*tper-small}      0     {t0+5.0*tper-small+tedge}      {vdd}
+ {t0+5.5*tper-small}      {vdd} {t0+5.5*tper-small+tedge}      0)
Rref    refs   ref {rsrc}
Rfb     fbs    fb  {rsrc}
Cw_ref  ref    0 {cwire}
Cw_fb   fb     0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------------------------------------
Xpfd    vdd 0 ref fb up upb dn dnb pfd
Cw_up   up     0 {cwire}
Cw_upb  upb    0 {cwire}
Cw_dn   dn     0 {cwire}
Cw_dnb  dnb    0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Copy of the pump's steering switches
* ------------------------------------------------------------------------------------------------------------
* The switches steer mirrored copies of 40 and 10 uA, the proportional and integral currents at tt, between
* VP or VI and the dummy nodes. Every drain is held at VMID, where the loop sits in lock.
Ipref   pref   0    10u
Nprefa  prefm  pref vddp  vddp pmos_lvt l=21n nfin=2   $ two-high as the pump's sources
Nprefb  pref   pref prefm vddp pmos_lvt l=21n nfin=2   $ two-high as the pump's sources
Nsupea  supem  pref vddp  vddp pmos_lvt l=21n nfin=8   $ 40 uA, proportional
Nsupeb  supe   pref supem vddp pmos_lvt l=21n nfin=8   $ 40 uA, proportional
Nsuiea  suiem  pref vddp  vddp pmos_lvt l=21n nfin=2   $ 10 uA, integral
Nsuieb  suie   pref suiem vddp pmos_lvt l=21n nfin=2   $ 10 uA, integral
Inref   vddp   nref 10u
Nnrefa  nrefm  nref 0     0    nmos_lvt l=21n nfin=2   $ two-high as the pump's sources
Nnrefb  nref   nref nrefm 0    nmos_lvt l=21n nfin=2   $ two-high as the pump's sources
Nsdpea  sdpem  nref 0     0    nmos_lvt l=21n nfin=8   $ 40 uA, proportional
Nsdpeb  sdpe   nref sdpem 0    nmos_lvt l=21n nfin=8   $ 40 uA, proportional
Nsdiea  sdiem  nref 0     0    nmos_lvt l=21n nfin=2   $ 10 uA, integral
Nsdieb  sdie   nref sdiem 0    nmos_lvt l=21n nfin=2   $ 10 uA, integral

Npuo    vmid   upb  supe vddp pmos_lvt l=21n nfin=16  $ matched to the pump's Npuo
Npud    vmid   up   supe vddp pmos_lvt l=21n nfin=16  $ matched to the pump's Npud
Npdo    vmid   dn   sdpe 0    nmos_lvt l=21n nfin=16  $ matched to the pump's Npdo
Npdd    vmid   dnb  sdpe 0    nmos_lvt l=21n nfin=16  $ matched to the pump's Npdd
Niuo    vmid   upb  suie vddp pmos_lvt l=21n nfin=8   $ matched to the pump's Niuo
Niud    vmid   up   suie vddp pmos_lvt l=21n nfin=8   $ matched to the pump's Niud
Nido    vmid   dn   sdie 0    nmos_lvt l=21n nfin=8   $ matched to the pump's Nido
Nidd    vmid   dnb  sdie 0    nmos_lvt l=21n nfin=8   $ matched to the pump's Nidd
Cw_prefm  prefm  0 {cwire}
Cw_supem  supem  0 {cwire}
Cw_suiem  suiem  0 {cwire}
Cw_nrefm  nrefm  0 {cwire}
Cw_sdpem  sdpem  0 {cwire}
Cw_sdiem  sdiem  0 {cwire}
Cw_supe   supe   0 {cwire}
Cw_suie   suie   0 {cwire}
Cw_sdpe   sdpe   0 {cwire}
Cw_sdie   sdie   0 {cwire}

.control
set noaskquit
op
setplot const
let tstep = op1.v(ntstep) * 1e-12
let tstop = op1.v(ntstop) * 1e-9
tran $&tstep $&tstop 0 $&tstep
rusage time

* supply over the last three cycles, aligned and both small errors
let tfrom = tstop - 3 * 3.3333e-9
meas tran idd avg i(Vdd) from=$&tfrom to=$&tstop
let idd_ua   = -idd * 1e6
let power_uw = idd_ua * v(vdd)[length(time) - 1]
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"

set wr_singlescale
wrdata pfd_edges.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc

.end
