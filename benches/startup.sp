* arkquadpll ring start-up from a supply ramp and from power-down, no initial condition
* ------------------------------------------------------------------------------------------------------------
* startup.sp  Ring start time in the corner bands and control ends
* ------------------------------------------------------------------------------------------------------------

.param code=0 vin=0.2 ramp=1 tpd=1.5n

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
* KLU gives the same edges within 0.3 ps as the default solver, at about three quarters of the run time.
.option rshunt=1e9 klu

* ------------------------------------------------------------------------------------------------------------
* Supplies and control levels
* ------------------------------------------------------------------------------------------------------------

* The supply has 1 ohm of source resistance, because an ideal ramp stopped the tt runs with "timestep too
* small". The supply and VI rise from zero in 1 ns in every case. With ramp = 0, PD is held high through the
* ramp and falls at tpd, because the operating point of the powered-down cell does not converge.
* SETTLE is high, as the logic holds it for 32 reference cycles after reset, past every window here.
Vdd   vsup 0 pwl(0 0 1n {vdd})
Rsup  vsup vdd 1
Vpd   pd   0 pwl(0 0 1n {vdd*(1-ramp)} {tpd} {vdd*(1-ramp)} {tpd+20p} 0)
Vset  settle 0 pwl(0 0 1n {vdd})
Vvi   vi   0 pwl(0 0 1n {vin})
Vb0   b0   0 pwl(0 0 1n {vdd*(code-2*floor(code/2))})
Vb1   b1   0 pwl(0 0 1n {vdd*(floor(code/2)-2*floor(code/4))})
Vb2   b2   0 pwl(0 0 1n {vdd*(floor(code/4)-2*floor(code/8))})
Vb3   b3   0 pwl(0 0 1n {vdd*floor(code/8)})
Vccm  ccm  0 pwl(0 0 1n {vdd*ccm})

* ------------------------------------------------------------------------------------------------------------
* Bias, ring and the pump's control current diode
* ------------------------------------------------------------------------------------------------------------
xbias  vdd 0 pd settle ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
Vvp    vp vmid 0
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
Nictla ictl ictl nictlm 0 nmos_lvt l=21n nfin=8 $ stacked as the diode it stands for
Nictlb nictlm ictl 0 0 nmos_lvt l=21n nfin=8 $ lower half of the stack
Cictl  ictl 0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------------------------------------

* Each of the eight buffers loads div2 with its input pair's gates (16 fins a side), placed here without the rest
* of the buffer. With the whole buffers in the deck, ngspice aborts a random half of the start-up cases with
* "timestep too small" at every corner, with either integration method and at a 1 ps step.
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
Nlip1 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip2 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip3 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlip4 0 ip 0 0 nmos_lvt l=21n nfin=16
Nlin1 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin2 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin3 0 in 0 0 nmos_lvt l=21n nfin=16
Nlin4 0 in 0 0 nmos_lvt l=21n nfin=16
Nlqp1 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp2 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp3 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqp4 0 qp 0 0 nmos_lvt l=21n nfin=16
Nlqn1 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn2 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn3 0 qn 0 0 nmos_lvt l=21n nfin=16
Nlqn4 0 qn 0 0 nmos_lvt l=21n nfin=16

* wire as in the top level
Cckp  ckp   0 {cwire}
Cckn  ckn   0 {cwire}
Cip   ip    0 {3*cwire}
Cin   in    0 {3*cwire}
Cqp   qp    0 {3*cwire}
Cqn   qn    0 {3*cwire}

* ------------------------------------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------------------------------------

* Start time runs from the event (ramp start or PD edge) to the fifth CKP rise. Each case pauses 4 ns after its
* event and then every nanosecond, and ends at the first pause that finds the fifth rise, or 21 ns after the
* event. The bias takes about 6 to 14 ns to start, so a fixed window cost twice the time of the start itself.
* The maximum step is 3 ps, and 2 ps above 0.72 V, as in the ring bench. At 10 ps no ring started.
.csparam vsupply={vdd}
.csparam rscale={rscale}
.csparam cscale={cscale}
.tran 3p 5n 0 3p
.meas tran t_fifth when v(ckp)='vdd/2' rise=5

.control
echo start_scales rscale $&rscale cscale $&cscale
let half = vsupply / 2
let vtop = vsupply - 0.2
let tpd = 1.5e-9
let tstep = 3e-12
if vsupply > 0.72
  let tstep = 2e-12
end
foreach band 0 7 8 15
  alterparam code = $band
  foreach level 1 2 3
    if $level = 1
      alterparam vin = 0.2
      set name = low
    end
    if $level = 2
      alterparam vin = $&half
      set name = mid
    end
    if $level = 3
      alterparam vin = $&vtop
      set name = top
    end
    foreach ramp 1 0
      alterparam ramp = $ramp
      let tevent = 0
      if $ramp = 0
        let tevent = tpd
      end
      let tlong = tevent + 21e-9
      let tnext = tevent + 4e-9
      let t5 = 0
      reset
      delete all
      stop when time gt $&tnext
      tran $&tstep $&tlong 0 $&tstep
      meas tran t5 when v(ckp)=$&half rise=5 td=$&tevent
      while t5 = 0
        if tnext >= tlong
          break
        end
        let tnext = tnext + 1e-9
        delete all
        stop when time gt $&tnext
        resume
        meas tran t5 when v(ckp)=$&half rise=5 td=$&tevent
      end
      rusage time
      let window = tnext - tevent
      let start = 0
      if t5 > 0
        let start = (t5 - tevent) * 1e9
      end
      let window_ns = window * 1e9
      echo startcase band $band vi $name ramp $ramp start_ns $&start window_ns $&window_ns
    end
  end
end
quit
.endc
.end
