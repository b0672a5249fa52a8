arkquadpll divider bench, top of the unbroken div2 range from 4.1 GHz
* ------------------------------------------------------------------------------------------------------------
* divider.sp  Divide-by-2 range from the ring's output stage
* ------------------------------------------------------------------------------------------------------------
.param fin=4.8g tper={1/fin} rsrc=200 steps=100

* The ring nodes swing rail to rail, and their 20 to 80 % edges take 0.12 to 0.13 of the period at tt and ss
* (vco cell, band 7, VI at vdd - 0.2 V). A linear ramp over 0.21 of the period gives the same 20 to 80 % time,
* and the ratio is kept at every frequency of the sweep because a faster ring has faster edges.
.param tedge={0.21*tper}

* The latches' source nodes float on off devices at the operating point, and without a shunt the solver fails
* there at ff and at -40 C.
.option rshunt=1e9
* The default solver stays here. With KLU the fallback mode's top reading at ss moved from 21.7 to 32.6 GHz,
* where the figure hangs on numerical detail.

* ------------------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------------------
Vdd     vdd     0 {vdd}
Vddr    vddr    0 {vdd}
Vddb    vddb    0 {vdd}
Vccm    ccm     0 {ccm*vdd}
Vsteps  nsteps  0 {steps}
Rsteps  nsteps  0 1k
Iref    vdd     ibd 10u
Nref1   ibd     ibd  ibds 0 nmos_lvt l=21n nfin=2  $ matched to the bias cell's IBD diode, two-high
Nref2   ibds    ibd  0    0 nmos_lvt l=21n nfin=2  $ lower half of the stack
Ibb     vddb    ibb 10u
Nrefb1  ibb     ibb  ibbs 0 nmos_lvt l=21n nfin=2  $ matched to the bias cell's IBB diode, two-high
Nrefb2  ibbs    ibb  0    0 nmos_lvt l=21n nfin=2  $ lower half of the stack

* ------------------------------------------------------------------------------------------------------------
* Ring nodes p4 and n4
* ------------------------------------------------------------------------------------------------------------
Vp4     srcp    0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Vn4     srcn    0 pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rp4     srcp    p4 {rsrc}
Rn4     srcn    n4 {rsrc}
Cw_p4   p4      0 {cwire}
Cw_n4   n4      0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Copy of the vco output stage
* ------------------------------------------------------------------------------------------------------------
* The stage runs from its own supply, so i(vdd) is the divider's alone.
Nbufp1_p4 bp4   p4  vddr vddr pmos_lvt l=21n nfin=8   $ matched to the vco's Nbufp1_p4
Nbufn1_p4 bp4   p4  0    0    nmos_lvt l=21n nfin=8   $ matched to the vco's Nbufn1_p4
Nbufp2_p4 ckp   bp4 vddr vddr pmos_lvt l=21n nfin=16  $ matched to the vco's Nbufp2_p4
Nbufn2_p4 ckp   bp4 0    0    nmos_lvt l=21n nfin=16  $ matched to the vco's Nbufn2_p4
Nbufp1_n4 bn4   n4  vddr vddr pmos_lvt l=21n nfin=8   $ matched to the vco's Nbufp1_n4
Nbufn1_n4 bn4   n4  0    0    nmos_lvt l=21n nfin=8   $ matched to the vco's Nbufn1_n4
Nbufp2_n4 ckn   bn4 vddr vddr pmos_lvt l=21n nfin=16  $ matched to the vco's Nbufp2_n4
Nbufn2_n4 ckn   bn4 0    0    nmos_lvt l=21n nfin=16  $ matched to the vco's Nbufn2_n4
Nxcp_p4   bn4   bp4 vddr vddr pmos_lvt l=21n nfin=1  $ matched to the vco's Nxcp_p4
Nxcn_p4   bn4   bp4 0    0    nmos_lvt l=21n nfin=1  $ matched to the vco's Nxcn_p4
Nxcp_n4   bp4   bn4 vddr vddr pmos_lvt l=21n nfin=1  $ matched to the vco's Nxcp_n4
Nxcn_n4   bp4   bn4 0    0    nmos_lvt l=21n nfin=1  $ matched to the vco's Nxcn_n4
Cw_bp4  bp4     0 {cwire}
Cw_bn4  bn4     0 {cwire}
Cw_ckp  ckp     0 {cwire}
Cw_ckn  ckn     0 {cwire}

* ------------------------------------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------------------------------------
Xdiv    vdd 0 ckp ckn ccm ibd ip in qp qn div2
Cw_ip   ip      0 {4*cwire}
Cw_in   in      0 {4*cwire}
Cw_qp   qp      0 {4*cwire}
Cw_qn   qn      0 {4*cwire}

* The benches' one preset of div2 (architecture, section 2, rule 7), QP high. CKN is high until the first
* clock edge, so the slave is transparent and the master holds; the master is preset in the matching state
* (IP high) so that the slave keeps QP high and div2 does not regenerate from its symmetric point.
.ic v(qp)={vdd} v(qn)=0.3 v(ip)={vdd} v(in)=0.3

* ------------------------------------------------------------------------------------------------------------
* Phase buffers and their output wires
* ------------------------------------------------------------------------------------------------------------
* The samplers sit two inverters away from div2 and are left off, which keeps the sweep short.
Xbuf0   vddb 0 ip in ibb ck0   cml2cmos
Xbuf180 vddb 0 in ip ibb ck180 cml2cmos
Xbuf90  vddb 0 qp qn ibb ck90  cml2cmos
Xbuf270 vddb 0 qn qp ibb ck270 cml2cmos
Xbuffb  vddb 0 ip in ibb ckfb  cml2cmos
Xbufdum vddb 0 qp qn ibb ckdum cml2cmos
Xbufdi  vddb 0 in ip ibb ckdi  cml2cmos
Xbufdq  vddb 0 qn qp ibb ckdq  cml2cmos
Cw_ck0    ck0   0 {10*cwire}
Cw_ck180  ck180 0 {10*cwire}
Cw_ck90   ck90  0 {10*cwire}
Cw_ck270  ck270 0 {10*cwire}
Cw_ckfb   ckfb  0 {cwire+1.1f}
Cw_ckdum  ckdum 0 {cwire+1.1f}
Cw_ckdi   ckdi  0 {cwire+1.1f}
Cw_ckdq   ckdq  0 {cwire+1.1f}

.control
set noaskquit

* ------------------------------------------------------------------------------------------------------------
* Figures at 4.8 GHz
* ------------------------------------------------------------------------------------------------------------
op
setplot const
let nsteps = op1.v(nsteps)
let f = 4.8e9
alterparam fin = $&f
reset
let tstop = 44 / f
let tbeg  = tstop - 20 / f

* The step is kept just off a divisor of the input period, because time points that land on the source
* breakpoints can abort a run with a time step too small.
let tmax  = 0.99 / (f * nsteps)
tran $&tmax $&tstop 0 $&tmax
rusage time

let vi    = v(ip) - v(in)
let vq    = v(qp) - v(qn)
let pvdd  = -i(vdd) * v(vdd)
let vhalf = v(vdd)[0] / 2
meas tran idd   avg i(vdd) from=$&tbeg to=$&tstop
meas tran pavg  avg pvdd   from=$&tbeg to=$&tstop
meas tran vimax max vi     from=$&tbeg to=$&tstop
meas tran vimin min vi     from=$&tbeg to=$&tstop
meas tran vqmax max vq     from=$&tbeg to=$&tstop
meas tran vqmin min vq     from=$&tbeg to=$&tstop
meas tran vcmi  avg v(ip)  from=$&tbeg to=$&tstop
meas tran vcmq  avg v(qp)  from=$&tbeg to=$&tstop
meas tran vhigh max v(ip)  from=$&tbeg to=$&tstop
meas tran vlow  min v(ip)  from=$&tbeg to=$&tstop

* Q is taken at its first crossing after the I crossing, so start-up order can't add a whole output period.
meas tran tir   when vi=0 rise=14
meas tran tqr   when vq=0 rise=1 td=$&tir
meas tran tif   when vi=0 fall=14
meas tran tqf   when vq=0 fall=1 td=$&tif
let tlook = tir - 1 / f
meas tran tck   when v(ckp)=$&vhalf rise=1 td=$&tlook

let supply_ma     = -idd * 1e3
let power_mw      = pavg * 1e3
let swing_i_v     = (vimax - vimin) / 2
let swing_q_v     = (vqmax - vqmin) / 2
let iq_spacing_ps = (tqr - tir + tqf - tif) * 0.5e12
let quarter_ps    = 0.5e12 / f
let iq_error_ps   = iq_spacing_ps - quarter_ps
let ck_to_i_ps    = (tir - tck) * 1e12
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "swing_i_v = $&swing_i_v"
echo "swing_q_v = $&swing_q_v"
echo "vcm_i_v = $&vcmi"
echo "vcm_q_v = $&vcmq"
echo "vhigh_i_v = $&vhigh"
echo "vlow_i_v = $&vlow"
echo "iq_spacing_ps = $&iq_spacing_ps"
echo "quarter_ps = $&quarter_ps"
echo "iq_error_ps = $&iq_error_ps"
echo "ck_to_i_ps = $&ck_to_i_ps"

* ------------------------------------------------------------------------------------------------------------
* Range sweep
* ------------------------------------------------------------------------------------------------------------
* Each run lasts 44 input cycles from the operating point. The first 8 output cycles are left for start-up,
* then 12 output periods must each equal two input periods within 2 % and the I swing must pass 0.1 V both
* ways. Steps of 15 % from 4.1 GHz find the first failure, then steps of 0.5 and 0.1 GHz from the last pass
* find the top of the range. The search gives up at 40 GHz, which no ring of this kit reaches.
*
* The top of the range in the clock-controlled mode moves from 27.2 GHz at 50 points an input cycle to
* 32.0 GHz at 100, while the fallback mode stays at 27.0 GHz, so the sweep takes 100 points a cycle.
setplot const
let fmax   = 0
let ffail  = 1e12
let level  = 1
let f      = 4.1e9
let going  = 1
let capped = 0
while going gt 0
  alterparam fin = $&f
  reset
  let tstop = 44 / f
  let tbeg  = tstop - 24 / f
  let tmax  = 0.99 / (f * nsteps)
  tran $&tmax $&tstop 0 $&tmax
  rusage time
  let vi = v(ip) - v(in)
  let vimax = 0
  let vimin = 0
  meas tran vimax max vi from=$&tbeg to=$&tstop
  meas tran vimin min vi from=$&tbeg to=$&tstop
  let ok = (vimax gt 0.1) & (vimin lt -0.1)
  let tlast = -1
  foreach r 9 10 11 12 13 14 15 16 17 18 19 20 21
    let tcross = -1
    meas tran tcross when vi=0 rise=$r
    if tcross lt 0
      let ok = 0
    else
      if tlast gt 0
        if abs((tcross - tlast) * f / 2 - 1) gt 0.02
          let ok = 0
        end
      end
      let tlast = tcross
    end
  end
  let fghz = f / 1e9
  echo "sweep $&fghz GHz pass $&ok"
  set pass = "$&ok"
  setplot const
  destroy all
  if $pass gt 0
    let fmax = f
  else
    let ffail = f
    let level = level + 1
    let f = fmax
  end
  if fmax lt 1
    let going = 0
  end

  * next frequency, dropping to a finer level where the step would reach the failure
  let stepping = going
  while stepping gt 0
    if level eq 1
      let fnext = f * 1.15
    end
    if level eq 2
      let fnext = f + 0.5e9
    end
    if level eq 3
      let fnext = f + 0.1e9
    end
    if level gt 3
      let going = 0
      let stepping = 0
    else
      if fnext lt ffail - 0.05e9
        let f = fnext
        let stepping = 0
      else
        let level = level + 1
      end
    end
  end
  if f gt 40.05e9
    let going = 0
    let capped = 1
  end
end
let fmax_ghz = fmax / 1e9
echo "fmax_ghz = $&fmax_ghz"
echo "sweep_capped = $&capped"
.endc

.end
