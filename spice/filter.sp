* ------------------------------------------------------------------------------------------------------------
* filter.sp  Dual-path loop filter with VMID reservoir
* ------------------------------------------------------------------------------------------------------------
* The parts are ideal, scaled by the corner's rscale and cscale (+-20 %).

.subckt filter VP VI VMID VSS
Rp   VP   VMID {56.4k*rscale} $ beta_p 0.31 a cycle at 4.8 GHz with Kvco_P 0.66 GHz/V and Ip 40 uA (tt, band 9)
Cp   VP   VMID {29.6f*cscale} $ R_P C_P of half a reference period
Ci   VI   VSS  {2.5p*cscale}  $ integral zero at 0.08 of crossover with Kvco_I 5.6 GHz/V and Ii 5.0 uA (tt, band 9)
Cm   VMID VSS  {10p*cscale}   $ holds VMID against the proportional current through R_P
.ends filter
