div78 testbench
* ------------------------------------------------------------------------------------------------------------
* div78.sp  Divide-by-7/8 edge count and modulus switch
* ------------------------------------------------------------------------------------------------------------
.param fck=3g tck={1/fck} rsrc=200 steps=100
.param vlow=0.25
.param trelease={6.37*tck} tto7={70.37*tck} tto8={134.37*tck} tstop={200*tck}

* Shunt every node with 1 Gohm, because the TSPC internal nodes float at DC and the operating point otherwise
* fails to converge.
.option rshunt=1e9
* The default solver stays here, because KLU's operating point fails at ff and -40 C.

* ------------------------------------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------------------------------------
* The divider and its clock buffer have their own supplies, so the divider's current is read alone.
Vdd     vdd    0 {vdd}
Vddb    vddb   0 {vdd}
Vsteps  nsteps 0 {steps}
Rsteps  nsteps 0 1k
Vtstop  ntstop 0 {tstop*1e9}
Rtstop  ntstop 0 1k
Ibb     vddb   ibb 10u
Nrefba ibb ibb nrefbm 0 nmos_lvt l=21n nfin=2 $ matched to the bias cell's IBB diode
Nrefbb nrefbm ibb 0 0 nmos_lvt l=21n nfin=2 $ lower half of the stack

* MOD falls to 7 and rises back to 8 away from the clock edges, and RSTB releases the counter after six clocks.
Vmod    mods   0 pwl(0 {vdd} {tto7} {vdd} {tto7+30p} 0 {tto8} 0 {tto8+30p} {vdd})
Vrstb   rstbs  0 pwl(0 0 {trelease} 0 {trelease+30p} {vdd})
Rmod    mods   mod  {rsrc}
Rrstb   rstbs  rstb {rsrc}
Cw_mod  mod    0 {cwire}
Cw_rstb rstb   0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* div2 output swing into a copy of buffb
* ------------------------------------------------------------------------------------------------------------
* div2's outputs swing from about 0.25 V to the supply and are close to sine waves at this rate. Pulse
* sources in their place abort the run at ff with a time step too small near the first clock edge.
Vip     ips    0 sin({(vdd+vlow)/2} {(vdd-vlow)/2}  {fck} {tck/4})
Vin     ins    0 sin({(vdd+vlow)/2} {-(vdd-vlow)/2} {fck} {tck/4})
Rip     ips    ip {rsrc}
Rin     ins    in {rsrc}
Cw_ip   ip     0 {3*cwire}
Cw_in   in     0 {3*cwire}
Xbuffb  vddb 0 ip in ibb ck cml2cmos
Cw_ck   ck     0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------------------------------------
Xdiv    vdd 0 ck mod rstb fb div78
Cw_fb   fb     0 {cwire}

* copy of the pfd's FB input inverter
Nfbbn   fbb    fb  0   0   nmos_lvt l=21n nfin=1  $ matched to the pfd's Nfbbn
Nfbbp   fbb    fb  vdd vdd pmos_lvt l=21n nfin=1  $ matched to the pfd's Nfbbp
Cw_fbb  fbb    0 {cwire}

.control
set noaskquit
op
setplot const
let nsteps = op1.v(nsteps)
let tstop  = op1.v(ntstop) * 1e-9
let tck    = tstop / 200

* At 50 steps a clock cycle the first clock edge aborts the run with a time step too small, so the bench
* takes 100.
let tmax   = tck / nsteps
tran $&tmax $&tstop 0 $&tmax
rusage time

* supply over the last eight output cycles at 8
let tfrom = tstop - 64 * tck
meas tran idd avg i(Vdd) from=$&tfrom to=$&tstop
let idd_ua   = -idd * 1e6
let power_uw = idd_ua * v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"

* edges for the post script
set wr_singlescale
wrdata div78_edges.txt v(ck) v(fb) v(mod) v(rstb)
.endc

.end
