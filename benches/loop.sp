* arkquadpll whole transistor loop, ratio 8, clock-controlled divider
* ------------------------------------------------------------------------------------------------------------
* loop.sp  Closed-loop lock testbench on transistors
* ------------------------------------------------------------------------------------------------------------
* benches/loop.py puts the corner's header, the cells and spice/arkquadpll.sp ahead of this body, and the run's
* band code, reset release (trst), initial conditions, reference source and analysis after it.

.param tedge=25p
.param code=8
.param dp=0.40 dn=0.35 tbit=20n

* The TSPC, latch and flip-flop nodes float at DC, so the operating point needs a path to ground and more
* gmin steps than the default to converge.
* Keep rshunt at 1e9, the largest value at which the operating point converges at tt and ff. At 1e8 the
* shunts' currents reach the pump outputs as about 18 nA out of VI at tt (3 nA at 1e9), which the loop
* cancels with a static phase offset of about 12 ps (32 ps at ff).
* KLU and the trapezoidal rule at a 1 ps step (benches/loop.py), the step of the solver check itself. On the
* fixed 2 ps step the lock run stopped at a reference edge, at ss with the trapezoidal rule and at ff with gear
* (design failure notes, 36.4, 36.6 and 41).
.option rshunt=1e9 gmin=1e-9 itl1=1000 gminsteps=50 klu method=trap

* supplies
Vdd   vdd  0 {vdd}
Vdds  vdds 0 {vdd}

* control levels from the logic
Vpd    pd    0 0
Vb0    b0    0 {vdd*(code-2*floor(code/2))}
Vb1    b1    0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2    b2    0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3    b3    0 {vdd*floor(code/8)}
Vmod   mod   0 {vdd}
Vccm   ccm   0 {vdd}
Vhold0 hold0 0 0
Vhold1 hold1 0 0
Vgear  gear  0 0
* The ring starts by itself while the divider is held in reset, so the first count after the release comes
* from a known divider state.
Vrstb  rstb  0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})

* reference through its source impedance
* benches/loop.py writes the source Vref on refsrc, with its edges placed against the divider's first edges.
Rref  refsrc ref 200

* lane data through its source impedance
Vdp   dpsrc 0 PULSE({dn} {dp} {tbit/2} {tedge} {tedge} {tbit-tedge} {2*tbit})
Vdn   dnsrc 0 PULSE({dp} {dn} {tbit/2} {tedge} {tedge} {tbit-tedge} {2*tbit})
Rdp   dpsrc dp 200
Rdn   dnsrc dn 200

xpll vdd vdds 0 ref pd 0 b0 b1 b2 b3 mod ccm hold0 hold1 gear rstb dp dn ck0 ck90 ck180 ck270 fb arkquadpll
