arkquadpll divider bench, top of the unbroken div2 range from 4.1 GHz
* ---------------------------------------------------------------------------
* divider.sp  Divide-by-2 range, swing and quadrature spacing
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param fin=4.8g tper={1/fin} tedge=25p rsrc=200

* The latches' source nodes float on off devices at the operating point, and
* without a shunt the solver fails there at ff and at -40 C.
.option rshunt=1e9

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vccm  ccm  0 {ccm*vdd}
Iref  vdd  ibd 10u
Nref  ibd  ibd 0 0 nmos_lvt l=42n nfin=2

* ---------------------------------------------------------------------------
* Ring clock, rail to rail, crossing at vdd/2
* ---------------------------------------------------------------------------
Vckp  srcp 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Vckn  srcn 0 pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rckp  srcp ckp {rsrc}
Rckn  srcn ckn {rsrc}
Cckp  ckp  0 {cwire}
Cckn  ckn  0 {cwire}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdiv  vdd 0 ckp ckn ccm ibd ip in qp qn div2
Cip   ip 0 {cwire}
Cin   in 0 {cwire}
Cqp   qp 0 {cwire}
Cqn   qn 0 {cwire}

* ---------------------------------------------------------------------------
* Phase buffers, three on each output as in the IP
* ---------------------------------------------------------------------------
* The buffers run from their own supply, so i(vdd) is the divider's alone.
Vddb    vddb 0 {vdd}
Ibb     vddb ibb 10u
Nrefb   ibb  ibb 0 0 nmos_lvt l=42n nfin=2
Xbuf0   vddb 0 ip in ibb ck0   cml2cmos
Xbuf180 vddb 0 in ip ibb ck180 cml2cmos
Xbuffb  vddb 0 ip in ibb ckfb  cml2cmos
Xbuf90  vddb 0 qp qn ibb ck90  cml2cmos
Xbuf270 vddb 0 qn qp ibb ck270 cml2cmos
Xbufdum vddb 0 qp qn ibb ckdum cml2cmos
Cwip    ip    0 2f
Cwin    in    0 2f
Cwqp    qp    0 2f
Cwqn    qn    0 2f
Cck0    ck0   0 2f
Cck180  ck180 0 2f
Cckfb   ckfb  0 2f
Cck90   ck90  0 2f
Cck270  ck270 0 2f
Cckdum  ckdum 0 2f

* ---------------------------------------------------------------------------
* Figures at 4.8 GHz, then the range sweep
* ---------------------------------------------------------------------------
* Every run lasts 44 input cycles from the operating point. The first 8 output
* cycles are left for start-up, then 12 output periods must each equal two
* input periods within 2 % and the I swing must pass 0.1 V both ways. The
* range is the last passing step below the first failure, capped at 8 GHz.
.control
set noaskquit

* figures at 4.8 GHz
let f = 4.8e9
alterparam fin = $&f
reset
let tstop = 44 / f
let tbeg  = tstop - 20 / f
tran 1p $&tstop 0 1p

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

* Q is taken at its first crossing after the I crossing, so start-up order
* cannot add a whole output period.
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

* check at 3 GHz, then the range sweep, state kept in the const plot
setplot const
let fmax  = 0
let first = 1
let f     = 3.0e9
let going = 1
while going gt 0
  alterparam fin = $&f
  reset
  let tstop = 44 / f
  let tbeg  = tstop - 24 / f
  tran 1p $&tstop 0 2p
  let vi = v(ip) - v(in)
  meas tran vimax max vi from=$&tbeg to=$&tstop
  meas tran vimin min vi from=$&tbeg to=$&tstop
  let ok = (vimax gt 0.1) & (vimin lt -0.1)
  let tlast = -1
  foreach r 9 10 11 12 13 14 15 16 17 18 19 20 21
    let t = -1
    meas tran t when vi=0 rise=$r
    if t lt 0
      let ok = 0
    else
      if tlast gt 0
        if abs((t - tlast) * f / 2 - 1) gt 0.02
          let ok = 0
        end
      end
      let tlast = t
    end
  end
  let fghz = f / 1e9
  echo "sweep $&fghz GHz pass $&ok"
  set pass = "$&ok"
  setplot const
  destroy all
  if first gt 0
    let divides_3ghz = $pass
    let first = 0
    let f = 4.1e9
  else
    if $pass gt 0
      let fmax = f
    else
      let going = 0
    end
    let f = f + 0.1e9
    if f gt 8.05e9
      let going = 0
    end
  end
end
let fmax_ghz = fmax / 1e9
echo "divides_3ghz = $&divides_3ghz"
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
