* ------------------------------------------------------------------------------------------------------------
* filter.sp  Dual-path loop filter with VMID reservoir
* ------------------------------------------------------------------------------------------------------------
* The parts are ideal, scaled by the corner's rscale and cscale (+-20 %).

.subckt filter VP VI VMID VSS
Rp   VP   VMID {24k*rscale}   $ beta_p of 0.3 a cycle with Kvco_P 1.5 GHz/V and Ip 40 uA
Cp   VP   VMID {69f*cscale}   $ R_P C_P of half a reference period
Ci   VI   VSS  {2.9p*cscale}  $ integral zero at 0.08 of crossover with Kvco_I 3 GHz/V and Ii 10 uA
Cm   VMID VSS  {10p*cscale}   $ holds VMID against the proportional current through R_P
.ends filter
