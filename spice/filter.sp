* ------------------------------------------------------------------------------------------------------------
* filter.sp  Dual-path loop filter with VMID reservoir
* ------------------------------------------------------------------------------------------------------------
* The parts are ideal, scaled by the corner's rscale and cscale (+-20 %).

.subckt filter VP VI VMID VSS
Rp   VP   VMID {21.6k*rscale} $ beta_p of 0.3 a cycle with Kvco_P 1.59 GHz/V and Ip 41.9 uA
Cp   VP   VMID {77f*cscale}   $ R_P C_P of half a reference period
Ci   VI   VSS  {5p*cscale}    $ integral zero at 0.08 of crossover with Kvco_I 4.9 GHz/V and Ii 10.5 uA
Cm   VMID VSS  {10p*cscale}   $ holds VMID against the proportional current through R_P
.ends filter
