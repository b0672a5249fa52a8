* ------------------------------------------------------------------------------------------------------------
* filter.sp  Dual-path loop filter with VMID reservoir
* ------------------------------------------------------------------------------------------------------------
* The parts are ideal, scaled by the corner's rscale and cscale (+-20 %).

.subckt filter VP VI VMID VSS
Rp   VP   VMID {42k*rscale}   $ beta_p of 0.3 a cycle at 4.8 GHz with Kvco_P 0.90 GHz/V and Ip 38 uA (tt, band 9)
Cp   VP   VMID {39.7f*cscale} $ R_P C_P of half a reference period
Ci   VI   VSS  {2.5p*cscale}  $ integral zero at 0.08 of crossover with Kvco_I 5.6 GHz/V and Ii 4.8 uA (tt, band 9)
Cm   VMID VSS  {10p*cscale}   $ holds VMID against the proportional current through R_P
.ends filter
