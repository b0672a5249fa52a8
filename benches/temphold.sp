* arkquadpll band hold over temperature, searched at one end and held at the other
* ------------------------------------------------------------------------------------------------------------
* temphold.sp  Band search at -40 and 125 C, reach at the other
* ------------------------------------------------------------------------------------------------------------

.param sweep=1 code=0 dlo=0 dhi=0
.param tlead=1.5n tlevel=0.75n tsettle=0.25n tvi=0.5n tedge=20p

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
* The default solver is used, as on the ring bench, because KLU lost the operating point of band 7 at ss.
.option rshunt=1e9

* ------------------------------------------------------------------------------------------------------------
* Supplies, band code and control levels
* ------------------------------------------------------------------------------------------------------------

* With sweep = 1 the band bits count up as a binary counter, one code a level from band 0 in the lead, and VI
* sits at VMID as in the search's counts. With sweep = 0 the bits hold code, and VI steps from dlo to dhi
* above VMID after the first level. The ring takes about 0.5 ns to follow that step to within 0.02 %, against
* about 0.2 ns for a band step, so the second level's window starts tvi after it.
.param b0lo={(1-sweep)*vdd*(code-2*floor(code/2))}
.param b1lo={(1-sweep)*vdd*(floor(code/2)-2*floor(code/4))}
.param b2lo={(1-sweep)*vdd*(floor(code/4)-2*floor(code/8))}
.param b3lo={(1-sweep)*vdd*floor(code/8)}
.param b0hi={sweep*vdd+b0lo} b1hi={sweep*vdd+b1lo} b2hi={sweep*vdd+b2lo} b3hi={sweep*vdd+b3lo}

Vdd   vdd  0 {vdd}
Vpd   pd   0 0
Vccm  ccm  0 {vdd*ccm}
Vb0   b0   0 pulse({b0lo} {b0hi} {tlead+tlevel}   {tedge} {tedge} {tlevel-tedge}   {2*tlevel})
Vb1   b1   0 pulse({b1lo} {b1hi} {tlead+2*tlevel} {tedge} {tedge} {2*tlevel-tedge} {4*tlevel})
Vb2   b2   0 pulse({b2lo} {b2hi} {tlead+4*tlevel} {tedge} {tedge} {4*tlevel-tedge} {8*tlevel})
Vb3   b3   0 pulse({b3lo} {b3hi} {tlead+8*tlevel} {tedge} {tedge} {8*tlevel-tedge} {16*tlevel})
Vvi   vi   vmid pwl(0 {dlo} {tlead+tlevel} {dlo} {tlead+tlevel+tedge} {dhi})
Vvp   vp   vmid 0

* ------------------------------------------------------------------------------------------------------------
* Oscillator with its real bias, and the pump's control current diode
* ------------------------------------------------------------------------------------------------------------
* SETTLE is held high as on the ring bench, because with IBV behind the filter the operating point failed in
* more bands. The band copy moves by about 0.1 % when SETTLE falls.
xbias  vdd 0 pd vdd ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
Nictla ictlm ictlm 0     0 nmos_lvt l=21n nfin=8   $ pump's 8-fin ICTL diode, lower half
Nictlb ictl  ictl  ictlm 0 nmos_lvt l=21n nfin=8   $ upper half, twice the least length in all

* ------------------------------------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------------------------------------

* Each of the eight buffers loads div2 with its input pair's gates, placed here without the rest of the buffer.
xdiv2  vdd 0 ckp ckn ccm ibd ip in qp qn div2
Nlip1  0 ip 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlip2  0 ip 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlip3  0 ip 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlip4  0 ip 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlin1  0 in 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlin2  0 in 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlin3  0 in 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlin4  0 in 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqp1  0 qp 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqp2  0 qp 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqp3  0 qp 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqp4  0 qp 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqn1  0 qn 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqn2  0 qn 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqn3  0 qn 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side
Nlqn4  0 qn 0 0 nmos_lvt l=21n nfin=16   $ buffer input gate, 16 fins a side

* wire as in the top level
Cictl  ictl 0 {cwire}
Cckp   ckp  0 {cwire}
Cckn   ckn  0 {cwire}
Cip    ip   0 {3*cwire}
Cin    in   0 {3*cwire}
Cqp    qp   0 {3*cwire}
Cqn    qn   0 {3*cwire}

* ------------------------------------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------------------------------------

* The benches' one preset (architecture, section 2, rule 7), as on the ring bench: the ring in a state of its
* running cycle, div2 with QP high and IP low, and the start-up's latch detector low.
.ic v(xvco.p1)=0 v(xvco.p2)={vdd} v(xvco.p3)=0 v(xvco.p4)={vdd}
.ic v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0
.ic v(qp)={vdd} v(qn)=0.3 v(ip)=0.3 v(in)={vdd} v(xvco.det)=0

* ------------------------------------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------------------------------------

* Maximum step 2 ps at every supply, as on the ring bench. At 3 ps the output stages' first clock edges stop
* runs with "Timestep too small" (design failure notes, 35.2). Step check: the ring bench's deck, the same ring
* and load, at 2 ps on this solver against 1 ps on the default solver, bands 0, 8 and 15 at five VI levels,
* CCM = 1, reads within 0.033 % at tt, ss and ff, and at 0.665 V within 0.022 % at ff and -40 C, 0.013 % at ff
* and 125 C (R and C +20 %) and 0.016 % at ss and -40 C.
.csparam vsupply={vdd}
.csparam tlead={tlead}
.csparam tlevel={tlevel}
.csparam tsettle={tsettle}
.csparam tvi={tvi}
* The cells' resistors follow rscale, so the deck names it and --at can cross it with the range.
.csparam rscale={rscale}
.csparam cscale={cscale}
.tran 3p 3n 0 3p
.meas tran t_first when v(ckp)='vdd/2' rise=1 td=1.6n

.control
set wr_singlescale
let tstep = 2e-12
let tsweep = tlead + 16 * tlevel
let tcheck = tlead + 2 * tlevel + tvi - tsettle
let vhalf = vsupply / 2
echo hold_schedule vdd $&vsupply tlead $&tlead tlevel $&tlevel tsettle $&tsettle tvi $&tvi
echo hold_scales rscale $&rscale cscale $&cscale

* sweeps
* Each band's frequency at VMID, from the first full period in its level's window, feeds the search below.
* ngspice's measure misplaced a crossing within a time step after its start time by up to 1.2 ps (0.66 % of
* a period), so a period that starts there is read from the next crossing.
let fcold = vector(16)
let fhot = vector(16)
let vmids = vector(2)
let stored = vector(16)
let ends = vector(2)
foreach celsius -40 125
  alterparam sweep = 1
  alterparam dlo = 0
  alterparam dhi = 0
  reset
  option temp=$celsius
  tran $&tstep $&tsweep 0 $&tstep
  rusage time
  set file = hold_sweep_{$celsius}.txt
  wrdata $file v(ckp) v(ckn) v(vi) v(vmid)
  meas tran vmid_avg avg v(vmid) from=$&tlead to=$&tsweep
  if $celsius < 0
    let vmids[0] = vmid_avg
  else
    let vmids[1] = vmid_avg
  end
  let band = 0
  while band < 16
    let tfrom = tlead + band * tlevel + tsettle
    meas tran edge1 when v(ckp)=$&vhalf cross=1 td=$&tfrom
    meas tran edge3 when v(ckp)=$&vhalf cross=3 td=$&tfrom
    if edge1 < tfrom + 2 * tstep
      meas tran edge1 when v(ckp)=$&vhalf cross=2 td=$&tfrom
      meas tran edge3 when v(ckp)=$&vhalf cross=4 td=$&tfrom
    end
    let freq = 1 / (edge3 - edge1)
    if $celsius < 0
      let fcold[band] = freq
    else
      let fhot[band] = freq
    end
    echo hold_band $celsius $&band $&freq
    let band = band + 1
  end
end

* searches and reach
* The search counts divided edges over 64 reference cycles, 64 at the target, four binary counts at VMID and
* then the nearer of the code and its upper neighbour. A count can read either integer next to 64 f / target,
* so every code that some set of counts leads to is found here. Each such code is then run at the other end
* of the range with VI at 0.2 V, then at vdd - 0.2 V.
foreach found -40 125
  foreach ratio 8 7
    let target = 0.6e9 * $ratio
    if $found < 0
      let fsearch = fcold
      let ends[0] = 0.2 - vmids[1]
      let ends[1] = vsupply - 0.2 - vmids[1]
    else
      let fsearch = fhot
      let ends[0] = 0.2 - vmids[0]
      let ends[1] = vsupply - 0.2 - vmids[0]
    end
    let lowest = floor(64 * fsearch / target)
    let highest = ceil(64 * fsearch / target)
    let band = 0
    while band < 16
      let stored[band] = 0
      let band = band + 1
    end

    * each end code of the four counts, if its counts can lead there
    let leaf = 0
    while leaf < 16
      let feasible = 1
      let weight = 8
      while weight > 0.5
        let trial = floor(leaf / (2 * weight)) * 2 * weight + weight
        if floor(leaf / weight) - 2 * floor(leaf / (2 * weight)) > 0.5
          if lowest[trial] > 64
            let feasible = 0
          end
        else
          if highest[trial] < 65
            let feasible = 0
          end
        end
        let weight = weight / 2
      end
      if feasible > 0.5
        if leaf > 14.5
          let stored[15] = 1
        else
          if leaf < 0.5
            if highest[0] > 64
              let stored[0] = 1
            end
          end
          * The lower code counts 64 or less and its neighbour over 64. The neighbour is stored where some
          * pair of those counts sums under 128, the code itself where some pair does not.
          if lowest[leaf] < 64.5
            let upper = leaf + 1
            let leastlower = lowest[leaf]
            let mostlower = highest[leaf]
            if mostlower > 64
              let mostlower = lowest[leaf]
            end
            let leastupper = lowest[upper]
            if leastupper < 65
              let leastupper = highest[upper]
            end
            if leastupper + leastlower < 128
              let stored[upper] = 1
            end
            if highest[upper] + mostlower > 127.5
              let stored[leaf] = 1
            end
          end
        end
      end
      let leaf = leaf + 1
    end

    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if stored[$code] > 0.5
        echo hold_pick $found $ratio $code
        alterparam sweep = 0
        alterparam code = $code
        let low = ends[0]
        let high = ends[1]
        alterparam dlo = $&low
        alterparam dhi = $&high
        reset
        if $found < 0
          option temp=125
        else
          option temp=-40
        end
        tran $&tstep $&tcheck 0 $&tstep
        rusage time
        set file = hold_check_{$found}_r{$ratio}_b{$code}.txt
        wrdata $file v(ckp) v(ckn) v(vi) v(vmid)
      end
    end
  end
end

* top band at -40 C, for the slow-cold crossing
let low = 0.2 - vmids[0]
let high = vsupply - 0.2 - vmids[0]
alterparam sweep = 0
alterparam code = 15
alterparam dlo = $&low
alterparam dhi = $&high
reset
option temp=-40
tran $&tstep $&tcheck 0 $&tstep
rusage time
wrdata hold_top_cold.txt v(ckp) v(ckn) v(vi) v(vmid)

* Batch ngspice runs the last analysis again after the control block unless told to quit.
quit
.endc
.end
