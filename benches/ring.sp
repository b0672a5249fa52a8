* arkquadpll ring bench, bands over VI's range, loaded by div2
* ------------------------------------------------------------------------------------------------------------
* ring.sp  Band coverage, tuning gains and clamped maximum
* ------------------------------------------------------------------------------------------------------------

.param code=0 clamp=0 hold=0 vhold=0.3 dsup=0

* ------------------------------------------------------------------------------------------------------------
* Control staircase
* ------------------------------------------------------------------------------------------------------------

* One run a band. VI steps through five levels from 0.2 V to vdd - 0.2 V, then VP steps 0.1 V above VMID at
* the middle level. The clamp run holds VI and VP at the rail, past both pairs' full steer. A level's 0.6 ns
* window holds three crossings of the slowest band down to 2.5 GHz, whatever the ring's phase.
.param tlead=1.5n tlevel=0.75n tsettle=0.15n tedge=20p vpstep=0.1
.param vspan={(vdd-0.4)/4}
.param vi0={hold*vhold+(1-hold)*((1-clamp)*0.2+clamp*vdd)}
.param vi1={hold*vhold+(1-hold)*((1-clamp)*(0.2+vspan)+clamp*vdd)}
.param vi2={hold*vhold+(1-hold)*((1-clamp)*(0.2+2*vspan)+clamp*vdd)}
.param vi3={hold*vhold+(1-hold)*((1-clamp)*(0.2+3*vspan)+clamp*vdd)}
.param vi4={hold*vhold+(1-hold)*((1-clamp)*(vdd-0.2)+clamp*vdd)}
.param vp5={(1-clamp)*vpstep+clamp*vdd/2}
.param t1={tlead+tlevel} t2={tlead+2*tlevel} t3={tlead+3*tlevel} t4={tlead+4*tlevel} t5={tlead+5*tlevel}

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
* The default solver is used, because KLU lost the operating point of band 7 at ss. KLU gave the same edges
* within 0.3 ps at about three quarters of the run time.
.option rshunt=1e9

* ------------------------------------------------------------------------------------------------------------
* Supplies and control levels
* ------------------------------------------------------------------------------------------------------------
Vdd   vdd  0 {vdd+dsup}
Vpd   pd   0 0
Vb0   b0   0 {vdd*(code-2*floor(code/2))}
Vb1   b1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2   b2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3   b3   0 {vdd*floor(code/8)}
Vccm  ccm  0 {vdd*ccm}
Vvi   vi   0 pwl(0 {vi0} {t1} {vi0} {t1+tedge} {vi1} {t2} {vi1} {t2+tedge} {vi2}
+                {t3} {vi2} {t3+tedge} {vi3} {t4} {vi3} {t4+tedge} {vi4} {t5} {vi4} {t5+tedge} {vi2})
Vvp   vp   vmid pwl(0 {clamp*vdd/2} {t5} {clamp*vdd/2} {t5+tedge} {vp5})

* ------------------------------------------------------------------------------------------------------------
* Oscillator with its real bias, and the pump's control current diode
* ------------------------------------------------------------------------------------------------------------
* SETTLE is held high, so IBV sits at its diode and the filter's leakage drop (about 1.75 mV at ss) is left
* out, because with IBV behind the filter's 400 kOhm the operating point failed in more bands.
xbias  vdd 0 pd vdd ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
Victl  ictl ictld 0
Nictla ictld ictld nictlm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictld 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Cictl  ictl 0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------------------------------------

* Each of the eight buffers loads div2 with its input pair's gates (16 fins a side), placed here without the rest
* of the buffer. The whole buffers cost a quarter of the run time and add nothing to the ring's own load.
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
Nlip1 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip2 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip3 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip4 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlin1 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin2 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin3 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin4 0 in 0 0 nmos_lvt l=21n nfin=16
Nlqp1 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp2 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp3 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp4 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqn1 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn2 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn3 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn4 0 qn 0 0 nmos_lvt l=21n nfin=16

* wire as in the top level
Cckp  ckp   0 {cwire}
Cckn  ckn   0 {cwire}
Cip   ip    0 {3*cwire}
Cin   in    0 {3*cwire}
Cqp   qp    0 {3*cwire}
Cqn   qn    0 {3*cwire}

* ------------------------------------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------------------------------------

* The benches' one preset (architecture, section 2, rule 7): the ring in a state of its running cycle with the
* edge at stage 1, div2 with QP high and IP low, and the start-up's latch detector low. From the DC operating point
* alone the ring sits at its metastable point and div2 exactly symmetric, and the latches' regeneration from
* there stopped runs with "Timestep too small".
.ic v(xvco.p1)=0 v(xvco.p2)={vdd} v(xvco.p3)=0 v(xvco.p4)={vdd}
.ic v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0
.ic v(qp)={vdd} v(qn)=0.3 v(ip)=0.3 v(in)={vdd} v(xvco.det)=0

* ------------------------------------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------------------------------------

* Maximum step 2 ps at every supply. The output stages switch CKP and CKN in 2.7 ps (20 to 80 %) at ff, 3.4 ps
* at tt and 4.7 ps at ss, and a 3 ps step crosses the ff and tt edges in about one step. At 3 ps every band
* tried at ff and band 13 at tt stopped with "Timestep too small" at the first clock edges (design failure
* notes, 35.2). Step check: this deck's solver at 2 ps against the default solver at 1 ps, bands 0, 8 and 15 at
* the five VI levels, CCM = 1, reads within 0.017 % at tt, 0.025 % at ss and 0.033 % at ff, where 0.1 % is
* allowed.
.csparam vsupply={vdd}
.csparam tlead={tlead}
.csparam tlevel={tlevel}
.csparam tsettle={tsettle}
.csparam vpstep={vpstep}
.csparam rscale={rscale}
.csparam cscale={cscale}
.tran 2p 6n 0 2p
.meas tran t_last when v(ckp)='vdd/2' rise=1 td=1.6n

.control
set wr_singlescale
* Vectors made before the first analysis are seen by every later plot.
let tstop = tlead + 6 * tlevel
let tstep = 2e-12
let tsupply = tlead + tlevel
echo ring_schedule vdd $&vsupply tlead $&tlead tlevel $&tlevel tsettle $&tsettle vpstep $&vpstep
echo ring_scales rscale $&rscale cscale $&cscale

* One period at each of the middle three levels gives each band's rough frequencies, from which the supply
* runs below pick the band nearest the 4.8 GHz target and its VI.
let vhalf = vsupply / 2
let fsub = vector(16)
let fmid = vector(16)
let fsup = vector(16)
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $band
  alterparam clamp = 0
  reset
  tran $&tstep $&tstop 0 $&tstep
  rusage time
  set file = ring_band{$band}.txt
  wrdata $file v(ckp) v(ckn) i(victl)
  let level = 1
  foreach name fsub fmid fsup
    let tfrom = tlead + level * tlevel + tsettle
    meas tran edge1 when v(ckp)=$&vhalf rise=1 td=$&tfrom
    meas tran edge2 when v(ckp)=$&vhalf rise=2 td=$&tfrom
    let {$name}[$band] = 1 / (edge2 - edge1)
    let level = level + 1
  end
end

* supply sensitivity
let target = 4.8e9
let best = 0
let band = 0
while band < 16
  if abs(fmid[band] - target) < abs(fmid[best] - target)
    let best = band
  end
  let band = band + 1
end
let vspan = (vsupply - 0.4) / 4
let vmid = 0.2 + 2 * vspan
let f0 = fsub[best]
let f1 = fmid[best]
let f2 = fsup[best]
if target < f1
  let vhold = vmid - vspan + vspan * (target - f0) / (f1 - f0)
else
  let vhold = vmid + vspan * (target - f1) / (f2 - f1)
end
if vhold < vmid - vspan
  let vhold = vmid - vspan
end
if vhold > vmid + vspan
  let vhold = vmid + vspan
end
echo ring_supply band $&best vi $&vhold step 0.01
alterparam code = $&best
alterparam hold = 1
alterparam vhold = $&vhold
alterparam dsup = -0.01
reset
tran $&tstep $&tsupply 0 $&tstep
rusage time
wrdata ring_supply_lo.txt v(ckp) v(ckn)
alterparam dsup = 0.01
reset
tran $&tstep $&tsupply 0 $&tstep
rusage time
wrdata ring_supply_hi.txt v(ckp) v(ckn)
alterparam hold = 0
alterparam dsup = 0

alterparam code = 15
alterparam clamp = 1
reset
let tclamp = tlead + tlevel
tran $&tstep $&tclamp 0 $&tstep
rusage time
wrdata ring_clamp.txt v(ckp) v(ckn) i(victl)

* Batch ngspice runs the last analysis again after the control block unless told to quit.
quit
.endc
.end
