pump testbench
* ---------------------------------------------------------------------------
* pump.sp  Charge pump currents, matching, gear ratio and lock charge
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pump.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param tper=3.3333n tedge=25p rsrc=200 tstart=5n

* Each run sets the pulse widths and enables below, and the VI and VP points.
.param enu=1 end=0 wup=1.6667n wdn=1.6667n
.param vsel=0 gear=0 ictl=168u

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vmid  vmid 0 {vdd/2}
Iibp  vdd  ibp 10u
Nibp  ibp  ibp 0 0 nmos_lvt l=42n nfin=2

* ---------------------------------------------------------------------------
* Static controls
* ---------------------------------------------------------------------------
Vgear  gearn 0 {vdd*gear}
Vhold0 hold0 0 0
Vhold1 hold1 0 0

* ---------------------------------------------------------------------------
* PFD outputs
* ---------------------------------------------------------------------------
* A disabled output stays low and its complement high.
Vup   ups  0 pulse(0      {vdd*enu}       {tstart} {tedge} {tedge} {wup} {tper})
Vupb  upbs 0 pulse({vdd}  {vdd-vdd*enu}   {tstart} {tedge} {tedge} {wup} {tper})
Vdn   dns  0 pulse(0      {vdd*end}       {tstart} {tedge} {tedge} {wdn} {tper})
Vdnb  dnbs 0 pulse({vdd}  {vdd-vdd*end}   {tstart} {tedge} {tedge} {wdn} {tper})
Rup   ups  up  {rsrc}
Rupb  upbs upb {rsrc}
Rdn   dns  dn  {rsrc}
Rdnb  dnbs dnb {rsrc}

* ---------------------------------------------------------------------------
* Pump and held outputs
* ---------------------------------------------------------------------------
xpump vdd 0 up upb dn dnb gearn hold0 hold1 ictl ibp vmid vp vi pump

* ring's control diode and its pump output stage
Ictl  ringctl 0       {ictl}
Nctl  ringctl ringctl vdd vdd pmos_lvt l=21n nfin=32
Nictl ictl    ringctl vdd vdd pmos_lvt l=21n nfin=4
Vvi   vi 0    {vdd/2+vsel*(vdd/2-0.2)}
Vvp   vp vmid {vsel*0.1}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* Each point runs an UP train and a DN train of half-period pulses. Steady
* currents are read late in the fifth pulse, train averages over cycles 3 to
* 8. The lock run puts 60 ps pulses on both outputs at VI and VP mid.
.control
set noaskquit
let tp = 3.3333e-9
let t0 = 5e-9
let ts1 = t0 + 4*tp + 0.8e-9
let ts2 = t0 + 4*tp + 1.6e-9
let ta1 = t0 + 2*tp
let ta2 = t0 + 8*tp
let tstop = ta2 + 0.2e-9
set worst = 0
foreach point -1 0 1
  alterparam vsel = $point
  alterparam enu = 1
  alterparam end = 0
  reset
  tran 2p $&tstop
  meas tran iu_i avg i(vvi) from=$&ts1 to=$&ts2
  meas tran iu_p avg i(vvp) from=$&ts1 to=$&ts2
  meas tran au_i avg i(vvi) from=$&ta1 to=$&ta2
  meas tran au_p avg i(vvp) from=$&ta1 to=$&ta2
  meas tran vi_v avg v(vi) from=$&ta1 to=$&ta2
  meas tran vp_v avg v(vp) from=$&ta1 to=$&ta2
  set up = ( $&iu_i $&iu_p $&au_i $&au_p $&vi_v $&vp_v )
  alterparam enu = 0
  alterparam end = 1
  reset
  tran 2p $&tstop
  meas tran id_i avg i(vvi) from=$&ts1 to=$&ts2
  meas tran id_p avg i(vvp) from=$&ts1 to=$&ts2
  meas tran ad_i avg i(vvi) from=$&ta1 to=$&ta2
  meas tran ad_p avg i(vvp) from=$&ta1 to=$&ta2
  let iu_i = $up[1]
  let iu_p = $up[2]
  let au_i = $up[3]
  let au_p = $up[4]
  let vi_v = $up[5]
  let vp_v = $up[6]
  let ms_i = 200*abs(iu_i+id_i)/(iu_i-id_i)
  let ms_p = 200*abs(iu_p+id_p)/(iu_p-id_p)
  let mt_i = 200*abs(au_i+ad_i)/(au_i-ad_i)
  let mt_p = 200*abs(au_p+ad_p)/(au_p-ad_p)
  let w = max(max(ms_i, mt_i), max(ms_p, mt_p))
  let w = max(w, $worst)
  set worst = $&w
  let u_i = iu_i*1e6
  let d_i = -id_i*1e6
  let u_p = iu_p*1e6
  let d_p = -id_p*1e6
  echo point $point at VI $&vi_v and VP $&vp_v
  echo ii_up_ua = $&u_i ii_dn_ua = $&d_i mis_steady_i_pct = $&ms_i mis_train_i_pct = $&mt_i
  echo ip_up_ua = $&u_p ip_dn_ua = $&d_p mis_steady_p_pct = $&ms_p mis_train_p_pct = $&mt_p
  if $point = 0
    let ip = (u_p+d_p)/2
    let ii = (u_i+d_i)/2
    set mid = ( $&ip $&ii $&u_p $&u_i )
  end
end

* lock
alterparam vsel = 0
alterparam enu = 1
alterparam end = 1
alterparam wup = 60p
alterparam wdn = 60p
reset
tran 2p $&tstop
meas tran qp_avg avg i(vvp) from=$&ta1 to=$&ta2
meas tran qi_avg avg i(vvi) from=$&ta1 to=$&ta2
meas tran idd avg i(vdd) from=$&ta1 to=$&ta2
meas tran vsup avg v(vdd) from=$&ta1 to=$&ta2
let q_vmid_fc = qp_avg*tp*1e15
let q_vi_fc = qi_avg*tp*1e15
let idd_ua = -idd*1e6
let pwr_mw = -idd*vsup*1e3
set lock = ( $&q_vmid_fc $&q_vi_fc $&idd_ua $&pwr_mw )

* gear, steady UP at mid
alterparam gear = 1
alterparam end = 0
alterparam wup = 1.6667n
reset
tran 2p $&tstop
meas tran ug_p avg i(vvp) from=$&ts1 to=$&ts2
meas tran ug_i avg i(vvi) from=$&ts1 to=$&ts2
meas tran iddg avg i(vdd) from=$&ta1 to=$&ta2
meas tran vsupg avg v(vdd) from=$&ta1 to=$&ta2
let ip_ua = $mid[1]
let ii_ua = $mid[2]
let gear_ratio = ug_p*1e6/$mid[3]
let gear_ratio_i = ug_i*1e6/$mid[4]
let pwr_gear_mw = -iddg*vsupg*1e3
let mismatch_pct = $worst
let q_vmid_fc = $lock[1]
let q_vi_fc = $lock[2]
let idd_ua = $lock[3]
let pwr_mw = $lock[4]
echo ip_ua = $&ip_ua
echo ii_ua = $&ii_ua
echo mismatch_pct = $&mismatch_pct
echo gear_ratio = $&gear_ratio
echo gear_ratio_i = $&gear_ratio_i
echo q_vmid_fc = $&q_vmid_fc
echo q_vi_fc = $&q_vi_fc
echo idd_ua = $&idd_ua
echo pwr_mw = $&pwr_mw
echo pwr_gear_mw = $&pwr_gear_mw
.endc
.end
