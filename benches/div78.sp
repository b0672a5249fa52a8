div78 testbench
* ---------------------------------------------------------------------------
* div78.sp  Divide ratio and supply current at both moduli
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/div78.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param fck=2.4g tedge=25p rsrc=200
.param tck={1/fck}

* Shunt every node with 1 Gohm, because the TSPC internal nodes float at DC and
* the operating point otherwise fails to converge.
.option rshunt=1e9

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
* Each divider has its own supply so its current can be read alone.
Vss   vss   0    0
Vdd8  vdd8  0    {vdd}
Vdd7  vdd7  0    {vdd}
Vddl  vddl  0    {vdd}
Vhi   vhi   0    {vdd}

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
Vck   cks   0 pulse(0 {vdd} {0.2n} {tedge} {tedge} {tck/2-tedge} {tck})
Rck8  cks   ck8  {rsrc}
Rck7  cks   ck7  {rsrc}
Rckl  cks   ckl  {rsrc}

* ---------------------------------------------------------------------------
* Dividers under test
* ---------------------------------------------------------------------------
* The first two start from the DC operating point with no initial condition.
* The third starts in state 0100, which sits on the lock-up loop of a plain
* Johnson ring.
Xdiv8 vdd8 vss ck8 vhi vhi fb8 div78
Xdiv7 vdd7 vss ck7 vss vhi fb7 div78
Xdivl vddl vss ckl vhi vhi fbl div78
.ic v(xdivl.q1b)={vdd} v(xdivl.q2)={vdd} v(xdivl.q3b)={vdd} v(xdivl.q4)=0

* ---------------------------------------------------------------------------
* PFD input inverter as load
* ---------------------------------------------------------------------------
Nl8n  fl8  fb8  vss  vss  nmos_lvt l=21n nfin=1
Nl8p  fl8  fb8  vdd8 vdd8 pmos_lvt l=21n nfin=1
Nl7n  fl7  fb7  vss  vss  nmos_lvt l=21n nfin=1
Nl7p  fl7  fb7  vdd7 vdd7 pmos_lvt l=21n nfin=1
Nlln  fll  fbl  vss  vss  nmos_lvt l=21n nfin=1
Nllp  fll  fbl  vddl vddl pmos_lvt l=21n nfin=1
Cw_fl8 fl8 vss {cwire}
Cw_fl7 fl7 vss {cwire}
Cw_fll fll vss {cwire}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Ratios are taken over four FB cycles after 24 clocks of start-up, so an
* extra or missing FB edge shows up as a wrong ratio. fb_bump is the highest
* level FB reaches while it should be low.
* The 1.9 ps step limit keeps the time points off the clock breakpoints. With
* 2 ps the rounding error at a breakpoint aborts the run at ss.
.tran 2p {72*tck} 0 1.9p

.control
run
meas tran vsup find v(vdd8) at=1n
let vh = vsup/2
meas tran tclk trig v(cks) val=vh rise=5 targ v(cks) val=vh rise=25
let tcyc = tclk/20
let fck_ghz = 1e-9/tcyc
let tstart = 24*tcyc

meas tran t8a when v(fb8)=vh rise=1 td=tstart
meas tran t8b when v(fb8)=vh rise=5 td=tstart
meas tran t7a when v(fb7)=vh rise=1 td=tstart
meas tran t7b when v(fb7)=vh rise=5 td=tstart
meas tran tla when v(fbl)=vh rise=1 td=tstart
meas tran tlb when v(fbl)=vh rise=5 td=tstart
meas tran t8f when v(fb8)=vh fall=1 td=t8a
meas tran t8n when v(fb8)=vh rise=2 td=tstart
let bump_from = t8f + 50p
let bump_to   = t8n - 50p
meas tran fb_bump max v(fb8) from=bump_from to=bump_to
meas tran i8 avg i(Vdd8) from=t8a to=t8b
meas tran i7 avg i(Vdd7) from=t7a to=t7b

let ratio_mod1 = (t8b - t8a)/(4*tcyc)
let ratio_mod0 = (t7b - t7a)/(4*tcyc)
let ratio_lock = (tlb - tla)/(4*tcyc)
let idd_mod1   = -i8*1e6
let idd_mod0   = -i7*1e6
let pwr_mod1   = -i8*vsup*1e6
let bump_mv    = fb_bump*1e3
echo "fck_ghz = $&fck_ghz"
echo "ratio_mod1 = $&ratio_mod1"
echo "ratio_mod0 = $&ratio_mod0"
echo "ratio_lockup_start = $&ratio_lock"
echo "idd_mod1_ua = $&idd_mod1"
echo "idd_mod0_ua = $&idd_mod0"
echo "power_mod1_uw = $&pwr_mod1"
echo "fb_bump_mv = $&bump_mv"
quit
.endc

.end
