pfd testbench
* ---------------------------------------------------------------------------
* pfd.sp  PFD pulse widths at 300 MHz, FB late, early and aligned
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pfd.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param tper=3.3333n tedge=30p rsrc=200
.param toff=50p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Each detector has its own supply so its current can be read alone. The
* supplies ramp up from zero because the operating point at -40 C does not
* converge with this model set.
Vss   vss   0    0
Vlate vdd_l 0    pwl(0 0 0.5n {vdd})
Vearl vdd_e 0    pwl(0 0 0.5n {vdd})
Vzero vdd_z 0    pwl(0 0 0.5n {vdd})
Vmid  vmid  0    {vdd/2}
Vlo   vlo   0    {0.2*vdd}
Vhi   vhi   0    {0.8*vdd}

* ---------------------------------------------------------------------------
* Reference and feedback sources
* ---------------------------------------------------------------------------
* FB is late by toff on the first detector, early by toff on the second and
* aligned on the third.
Vref  refs  0 pulse(0 {vdd} {1n}        {tedge} {tedge} {tper/2-tedge} {tper})
Vfbl  fbls  0 pulse(0 {vdd} {1n+toff}   {tedge} {tedge} {tper/2-tedge} {tper})
Vfbe  fbes  0 pulse(0 {vdd} {1n-toff}   {tedge} {tedge} {tper/2-tedge} {tper})

Rrefl refs  ref_l {rsrc}
Rrefe refs  ref_e {rsrc}
Rrefz refs  ref_z {rsrc}
Rfbl  fbls  fb_l  {rsrc}
Rfbe  fbes  fb_e  {rsrc}
Rfbz  refs  fb_z  {rsrc}

* ---------------------------------------------------------------------------
* Detectors under test
* ---------------------------------------------------------------------------
Xlate vdd_l vss ref_l fb_l up_l upb_l dn_l dnb_l pfd
Xearl vdd_e vss ref_e fb_e up_e upb_e dn_e dnb_e pfd
Xzero vdd_z vss ref_z fb_z up_z upb_z dn_z dnb_z pfd

* ---------------------------------------------------------------------------
* Pump switch loads
* ---------------------------------------------------------------------------
* Every output sees the gates of one nmos_lvt and one pmos_lvt switch of
* nfin=2, plus 1 fF. The switch channels sit between mid-rail and the pump
* source nodes. Never short a load device's drain to its source here, because
* the operating point then fails to converge at ff.
.subckt swload out vss vdd vmid vlo vhi
Nswn vmid out vlo vss nmos_lvt l=21n nfin=2
Nswp vmid out vhi vdd pmos_lvt l=21n nfin=2
Cl   out  vss 1f
.ends swload

Xlup  up_l   vss vdd_l vmid vlo vhi swload
Xlupb upb_l  vss vdd_l vmid vlo vhi swload
Xldn  dn_l   vss vdd_l vmid vlo vhi swload
Xldnb dnb_l  vss vdd_l vmid vlo vhi swload
Xeup  up_e   vss vdd_e vmid vlo vhi swload
Xeupb upb_e  vss vdd_e vmid vlo vhi swload
Xedn  dn_e   vss vdd_e vmid vlo vhi swload
Xednb dnb_e  vss vdd_e vmid vlo vhi swload
Xzup  up_z   vss vdd_z vmid vlo vhi swload
Xzupb upb_z  vss vdd_z vmid vlo vhi swload
Xzdn  dn_z   vss vdd_z vmid vlo vhi swload
Xzdnb dnb_z  vss vdd_z vmid vlo vhi swload

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Edges are taken on the fourth reference cycle at half supply. UPB is checked
* on the late detector and DNB on the early one, where each pulse is wide.
* The 1.9 ps step limit keeps the time points off the source breakpoints.
.tran 2p 17.8n 0 1.9p

.control
run
meas tran vsup find v(vdd_l) at=5n
let vh = vsup/2
let tm = 10.5n
meas tran up_l_w trig v(up_l) val=vh rise=1 td=tm targ v(up_l) val=vh fall=1 td=tm
meas tran dn_l_w trig v(dn_l) val=vh rise=1 td=tm targ v(dn_l) val=vh fall=1 td=tm
meas tran up_e_w trig v(up_e) val=vh rise=1 td=tm targ v(up_e) val=vh fall=1 td=tm
meas tran dn_e_w trig v(dn_e) val=vh rise=1 td=tm targ v(dn_e) val=vh fall=1 td=tm
meas tran t_upr  when v(up_z)=vh  rise=1 td=tm
meas tran t_upf  when v(up_z)=vh  fall=1 td=tm
meas tran t_dnr  when v(dn_z)=vh  rise=1 td=tm
meas tran t_dnf  when v(dn_z)=vh  fall=1 td=tm
meas tran t_uplr when v(up_l)=vh  rise=1 td=tm
meas tran t_uplf when v(up_l)=vh  fall=1 td=tm
meas tran t_upbf when v(upb_l)=vh fall=1 td=tm
meas tran t_upbr when v(upb_l)=vh rise=1 td=tm
meas tran t_dner when v(dn_e)=vh  rise=1 td=tm
meas tran t_dnef when v(dn_e)=vh  fall=1 td=tm
meas tran t_dnbf when v(dnb_e)=vh fall=1 td=tm
meas tran t_dnbr when v(dnb_e)=vh rise=1 td=tm
meas tran i_late avg i(Vlate) from=7.6667n to=17.6667n
meas tran i_zero avg i(Vzero) from=7.6667n to=17.6667n

let up_ps      = up_l_w*1e12
let dn_ps      = dn_l_w*1e12
let diff_late  = (up_l_w - dn_l_w)*1e12
let diff_early = (dn_e_w - up_e_w)*1e12
let skew_up_r  = (t_upbf - t_uplr)*1e12
let skew_up_f  = (t_upbr - t_uplf)*1e12
let skew_dn_r  = (t_dnbf - t_dner)*1e12
let skew_dn_f  = (t_dnbr - t_dnef)*1e12
let idd_ua     = -i_late*1e6
let idd_zero   = -i_zero*1e6
let power_uw   = -i_late*1e6*vsup

* overlap of the aligned pair, from the later rise to the earlier fall
let t_on  = t_upr
let t_off = t_upf
if t_dnr > t_upr
  let t_on = t_dnr
end
if t_dnf < t_upf
  let t_off = t_dnf
end
let reset_ps = (t_off - t_on)*1e12

echo "up_ps = $&up_ps"
echo "dn_ps = $&dn_ps"
echo "reset_ps = $&reset_ps"
echo "diff_late_ps = $&diff_late"
echo "diff_early_ps = $&diff_early"
echo "skew_up_rise_ps = $&skew_up_r"
echo "skew_up_fall_ps = $&skew_up_f"
echo "skew_dn_rise_ps = $&skew_dn_r"
echo "skew_dn_fall_ps = $&skew_dn_f"
echo "idd_ua = $&idd_ua"
echo "idd_zero_ua = $&idd_zero"
echo "power_uw = $&power_uw"
quit
.endc

.end
