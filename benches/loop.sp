* arkquadpll whole transistor loop, ratio 8, clock-controlled divider
* ------------------------------------------------------------------------------------------------------------
* loop.sp  Closed-loop lock testbench on transistors
* ------------------------------------------------------------------------------------------------------------
* benches/loop.py puts the corner's header, the cells and spice/arkquadpll.sp ahead of this body, and the run's
* preset code, VI, reference delay and stop time after it.

.param tref=3.3333333333n tedge=25p tref0=10n
.param code=8
.param dp=0.40 dn=0.35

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
Vrstb  rstb  0 {vdd}

* reference through its source impedance
Vref  refsrc 0 PULSE(0 {vdd} {tref0-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Rref  refsrc ref 200

* lane data inputs
Vdp   dp 0 {dp}
Vdn   dn 0 {dn}

xpll vdd vdds 0 ref pd b0 b1 b2 b3 mod ccm hold0 hold1 gear rstb dp dn ck0 ck90 ck180 ck270 fb arkquadpll
