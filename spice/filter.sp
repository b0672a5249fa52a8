* ------------------------------------------------------------------------------------------------------------
* filter.sp  Dual-path loop filter with VMID reservoir
* ------------------------------------------------------------------------------------------------------------
* The parts are ideal, scaled by the corner's rscale and cscale (+-20 %).

.subckt filter VP VI VMID VSS
Rp   VP   VMID {85k*rscale}   $ beta_p 0.30 a cycle with Kvco_P 0.62 GHz/V and a short-pulse Ip of 27 uA (tt, band 10)
Cp   VP   VMID {19.6f*cscale} $ R_P C_P of half a reference period
Ci   VI   VSS  {2.5p*cscale}  $ integral zero at 0.07 of crossover with Kvco_I 5.1 GHz/V and a short-pulse Ii of 4.6 uA
Cm   VMID VSS  {10p*cscale}   $ holds VMID against the proportional current through R_P
.ends filter
