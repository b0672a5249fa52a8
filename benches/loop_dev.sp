* arkquadpll development loop, behavioural ring and dividers
* ------------------------------------------------------------------------------------------------------------
* loop_dev.sp  Loop closure on transistor PFD, pump, filter and bias
* ------------------------------------------------------------------------------------------------------------
* A development deck only: the ring and both dividers are XSPICE models fitted to the ring bench at tt, so the
* filter and pump values can be tried in seconds before the transistor loop runs.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias.sp
.include ../spice/pfd.sp
.include ../spice/pump.sp
.include ../spice/filter.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1
.param code=8 tref=3.3333333333n tedge=25p tref0=3.35n
.param f0=4.8 vi0=0.35 kvi=3.0 kvp=1.5 ictl=168u

Vdd   vdd  0 {vdd}
Vpd   pd   0 0
Vb0   b0   0 {vdd*(code-2*floor(code/2))}
Vb1   b1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2   b2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3   b3   0 {vdd*floor(code/8)}
Vhold0 hold0 0 0
Vhold1 hold1 0 0
Vgear  gear  0 0

Vref  refsrc 0 PULSE(0 {vdd} {tref0-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Rref  refsrc ref 200

xbias   vdd 0 pd 0 ibv ibp ibd ibb vmid bias
xpfd    vdd 0 ref fb up upb dn dnb pfd
xpump   vdd 0 up upb dn dnb gear hold0 hold1 ictl ibp vmid vp vi pump

* control current from a copy of the ring's ctl diode and its pump output
Ictl    ringctl 0       {ictl}
Nctl    ringctl ringctl vdd vdd pmos_lvt l=21n nfin=32
Nictl   ictl    ringctl vdd vdd pmos_lvt l=21n nfin=4

xfilter vp vi vmid 0 filter

* behavioural ring: frequency in GHz from VI and VP, then divide by 16
Bctl  ctl 0 V = {f0} + {kvi}*(v(vi)-{vi0}) + {kvp}*(v(vp)-v(vmid))
a1    ctl ring vosc
.model vosc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
a2    ring fbd div16
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
a3    [fbd] [fb] fbdac
.model fbdac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.ic v(vi)={vi0}
.tran 1p 400n 0 2p
.meas tran vi_end avg v(vi) from=330n to=400n

.control
set wr_singlescale
run
wrdata loop_dev_edges.txt v(ref) v(fb)
.endc
.end
