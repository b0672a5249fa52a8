pump testbench
* ---------------------------------------------------------------------------
* pump.sp  Pump currents, matching, gear ratios and hold levels
* ---------------------------------------------------------------------------

.param tper=3.3333n tedge=25p rsrc=200 t0=0.5n
.param vsel=0 vpsel=0 gear=0 hold0=0 hold1=0 rvi=1

* The ring is in the first operating point alone, which sets vctl. Until
* then vctl sits at vdd and the ICTL copy is off.
.param ring=1 vctl={vdd}

* Latch nodes float at DC, and the operating point at -40 C needs a path to ground.
* KLU at 2 ps gives every figure within 0.001 % or mV of a 1 ps run on the
* default solver at tt, ss and ff (design failure notes, 38.2). The default
* solver's operating point with the ring fails at ff.
.option rshunt=1e9 klu

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vpd   pd   0 0
xbias vdd 0 pd 0 ibv ibp ibd ibb vmid bias

* ---------------------------------------------------------------------------
* Static controls
* ---------------------------------------------------------------------------
Vgear  gearn 0 {vdd*gear}
Vhold0 h0    0 {vdd*hold0}
Vhold1 h1    0 {vdd*hold1}

* ---------------------------------------------------------------------------
* Control current from the ring
* ---------------------------------------------------------------------------
* Band 7 holds 4.8 GHz nearest VMID at tt (model bench), and the ring runs
* it with VI and VP at VMID at every corner.
* For the current runs the ring's ICTL stack stays, its gate held at the
* control voltage of the first operating point, as the ring's large control
* diode holds it. The whole ring took 2.4 times as long there, and its ICTL
* followed VMID, which the proportional pump moves here without C_M.
.if (ring == 1)
xvco   vdd 0 vmid vmid vmid vdd vdd vdd 0 ibv ckp ckn ictl vco
.else
Vctl   ctl   0     {vctl}
Nictla ictlm ctl   vdd   vdd pmos_lvt l=21n nfin=16
Nictlb ictl  ctl   ictlm vdd pmos_lvt l=21n nfin=16
Cw_ictlm ictlm 0 {cwire}
.endif
Victl ictl ictlp 0
Cw_ictl ictlp 0 {cwire}

* ---------------------------------------------------------------------------
* PFD output stages
* ---------------------------------------------------------------------------
* Copies of the pfd cell's output stage, from its internal node bu (low
* while UP is high) to UP and UPB. UP is high for half a period from t0,
* then DN for half a period from t0 + tper.
Vbu   bus  0 pulse({vdd} 0 {t0}      {tedge} {tedge} {tper/2} {4*tper})
Vbd   bds  0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper/2} {4*tper})
Rbu   bus  bu {rsrc}
Rbd   bds  bd {rsrc}
Nxun  xu   bu  0   0   nmos_lvt l=21n nfin=2
Nxup  xu   bu  vdd vdd pmos_lvt l=21n nfin=2
Nyun  yu   vdd bu  0   nmos_lvt l=21n nfin=1
Nyup  yu   0   bu  vdd pmos_lvt l=21n nfin=1
Nupn  up   yu  0   0   nmos_lvt l=21n nfin=2
Nupp  up   yu  vdd vdd pmos_lvt l=21n nfin=2
Nupbn upb  xu  0   0   nmos_lvt l=21n nfin=2
Nupbp upb  xu  vdd vdd pmos_lvt l=21n nfin=2
Nxdn  xd   bd  0   0   nmos_lvt l=21n nfin=2
Nxdp  xd   bd  vdd vdd pmos_lvt l=21n nfin=2
Nydn  yd   vdd bd  0   nmos_lvt l=21n nfin=1
Nydp  yd   0   bd  vdd pmos_lvt l=21n nfin=1
Ndnn  dn   yd  0   0   nmos_lvt l=21n nfin=2
Ndnp  dn   yd  vdd vdd pmos_lvt l=21n nfin=2
Ndnbn dnb  xd  0   0   nmos_lvt l=21n nfin=2
Ndnbp dnb  xd  vdd vdd pmos_lvt l=21n nfin=2
Cw_bu  bu  0 {cwire}
Cw_xu  xu  0 {cwire}
Cw_yu  yu  0 {cwire}
Cw_up  up  0 {cwire}
Cw_upb upb 0 {cwire}
Cw_bd  bd  0 {cwire}
Cw_xd  xd  0 {cwire}
Cw_yd  yd  0 {cwire}
Cw_dn  dn  0 {cwire}
Cw_dnb dnb 0 {cwire}

* ---------------------------------------------------------------------------
* Pump, filter and held outputs
* ---------------------------------------------------------------------------
* VI and VP are held by sources for the current runs. For the hold levels
* rvi opens VI's source, so the pump alone drives VI.
xpump   vdd 0 up upb dn dnb gearn h0 h1 ictlp ibp vmid vp vi pump
Vvi   vis 0    {vdd/2+vsel*(vdd/2-0.2)}
Rvi   vis vi   {rvi}
Vvp   vp  vmid {vpsel*0.1}
Cw_vi vi  0    {cwire}
Cw_vp vp  0    {cwire}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* Steady currents are read over the last 0.6 ns of each wide pulse, one
* UP and one DN a run, with GEAR off and on. VI runs over 0.2 V, vdd/2 and
* vdd - 0.2 V with VP at VMID, where the loop holds it, and then VP steps
* 0.1 V either side of VMID with VI at vdd/2.
.csparam vsupply={vdd}
.tran 2p 5.7n 0 2p
.meas tran vi_end find v(vi) at=5.4n

.control
* ring's ICTL, then the copy's
op
rusage time
let ictlring = i(victl) * 1e6
let vctlring = v(xvco.ctl)
echo ictlcase ring ua $&ictlring vctl $&vctlring
alterparam ring = 0
alterparam vctl = $&vctlring
reset
op
rusage time
let ictlcopy = i(victl) * 1e6
echo ictlcase copy ua $&ictlcopy vctl $&v(ctl)

* the schedule goes where every later plot finds it
setplot const
let tp = 3.3333e-9
let t0 = 0.5e-9
let tu1 = t0 + 0.9e-9
let tu2 = t0 + 1.5e-9
let td1 = tu1 + tp
let td2 = tu2 + tp
let tstop = td2 + 0.2e-9
foreach gear 0 1
  alterparam gear = $gear
  foreach case 1 2 3 4 5
    let point = $case - 2
    let vpcase = 0
    if $case > 3
      let point = 0
      let vpcase = 2 * $case - 9
    end
    alterparam vsel = $&point
    alterparam vpsel = $&vpcase
    reset
    tran 2p $&tstop 0 2p
    rusage time
    meas tran mui avg i(vvi) from=$&tu1 to=$&tu2
    meas tran mup avg i(vvp) from=$&tu1 to=$&tu2
    meas tran mdi avg i(vvi) from=$&td1 to=$&td2
    meas tran mdp avg i(vvp) from=$&td1 to=$&td2
    meas tran vil avg v(vi) from=$&tu1 to=$&tu2
    let ii_up = mui * 1e6
    let ii_dn = -mdi * 1e6
    let ip_up = mup * 1e6
    let ip_dn = -mdp * 1e6
    echo pumpcase gear $gear vp $&vpcase point $&point vi $&vil ii_up_ua $&ii_up ii_dn_ua $&ii_dn ip_up_ua $&ip_up ip_dn_ua $&ip_dn
  end
end

* hold levels, pumps stopped and VI's source open
alterparam gear = 0
alterparam vsel = 0
alterparam vpsel = 0
alterparam rvi = 1e12
alterparam hold1 = 1
foreach level 0 1
  alterparam hold0 = $level
  reset
  op
  rusage time
  echo holdcase hold0 $level vi $&v(vi) vdd $&vsupply
end
quit
.endc
.end
