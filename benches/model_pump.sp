* arkquadpll model bench, pump currents through the PFD
* ------------------------------------------------------------------------------------------------------------
* model_pump.sp  Pump charge against PFD error, up and down match, PFD overlap
* ------------------------------------------------------------------------------------------------------------
* benches/model.py puts the corner's header and cells ahead of this body, and after it the copy of the vco's
* ICTL output stage (subcircuit ictlcopy), the REF, FB and GEAR sources, the starting VI and the analysis.

.param ictl_drive=100u

* The flip-flop nodes float at DC, so the operating point needs a path to ground.
* Keep rshunt at 1e9, the largest value at which the operating point converges at tt and ff. At 1e8 the
* shunts' currents reach the pump outputs as about 18 nA out of VI at tt (3 nA at 1e9), which the loop
* cancels with a static phase offset of about 12 ps (32 ps at ff).
* KLU gives the same edges within 0.3 ps as the default solver, at about three quarters of the run time.
.option rshunt=1e9 gmin=1e-9 itl1=1000 gminsteps=50 klu

* supplies and control levels, the detector and pump on their own
Vdd    vdd   0 {vdd}
Vpfd   vdd_pfd  0 {vdd}
Vpump  vdd_pump 0 {vdd}
Vpd    pd    0 0
Vhold0 hold0 0 0
Vhold1 hold1 0 0

* bias
xbias  vdd 0 pd 0 ibv ibp ibd ibb vmid bias

* ICTL from the ring's own output stage, fed the control current at the chosen band
Ictl   ctl   0 {ictl_drive}
xcopy  vdd 0 ictl ctl ictlcopy
Victl  ictl ictlp 0
Cw_ictl ictlp 0 {cwire}

* reference and feedback through their source impedance
Rref   refsrc ref 200
Rfb    fbsrc  fb  200
Cw_ref ref 0 {cwire}
Cw_fb  fb  0 {cwire}

* detector, pump and filter
* The outputs reach the filter through zero-volt sources, so each pulse's charge is read while VP and VI move
* as they do in the loop.
xpfd    vdd_pfd 0 ref fb up upb dn dnb pfd
xpump   vdd_pump 0 up upb dn dnb gear hold0 hold1 ictlp ibp vmid vpo vio pump
Vmp     vpo vp 0
Vmi     vio vi 0
xfilter vp vi vmid 0 filter
Cw_vp   vp   0 {cwire}
Cw_vi   vi   0 {cwire}
Cw_vmid vmid 0 {3*cwire}
Cw_up  up  0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn  dn  0 {cwire}
Cw_dnb dnb 0 {cwire}
