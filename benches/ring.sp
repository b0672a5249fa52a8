* arkquadpll ring bench, bands at the ends of VI's range, loaded by div2
* ------------------------------------------------------------------------------------------------------------
* ring.sp  Band coverage, overlap and clamped maximum
* ------------------------------------------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias.sp
.include ../spice/vco.sp
.include ../spice/div2.sp
.include ../spice/cml2cmos.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1
.param code=0 vin=0.2 vpoff=0

* Latch and divider nodes float at DC, and the operating point at -40 C needs a path to ground.
.option rshunt=1e9

* supplies and control levels
Vdd   vdd  0 {vdd}
Vpd   pd   0 0
Vb0   b0   0 {vdd*(code-2*floor(code/2))}
Vb1   b1   0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2   b2   0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3   b3   0 {vdd*floor(code/8)}
Vccm  ccm  0 {vdd*ccm}

* oscillator under test with its real bias
xbias  vdd 0 pd ibv ibp ibd ibb vmid bias
Cmid   vmid 0 {10p*cscale}
Vvi    vi 0 {vin}
Vvp    vp vmid {vpoff}
xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
* pump's control current diode
Nictl  ictl ictl 0 0 nmos_lvt l=42n nfin=8
Cictl  ictl 0 {cwire}
* The ring can latch at its operating point in some bands, so it starts from a state of its running cycle.
.ic v(xvco.p1)=0 v(xvco.p2)={vdd} v(xvco.p3)=0 v(xvco.p4)={vdd/2}
.ic v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)={vdd/2}

* divider and its six buffers
xdiv2   vdd 0 ckp ckn ccm ibd ip in qp qn div2
xbuf0   vdd 0 ip in ibb ck0   cml2cmos
xbuf180 vdd 0 in ip ibb ck180 cml2cmos
xbuf90  vdd 0 qp qn ibb ck90  cml2cmos
xbuf270 vdd 0 qn qp ibb ck270 cml2cmos
xbuffb  vdd 0 ip in ibb ckfb  cml2cmos
xbufdum vdd 0 qp qn ibb ckdum cml2cmos
Cl0   ck0   0 {10*cwire}
Cl90  ck90  0 {10*cwire}
Cl180 ck180 0 {10*cwire}
Cl270 ck270 0 {10*cwire}
Clfb  ckfb  0 {cwire}
Cldum ckdum 0 {cwire}

* Every run uses the loop deck's maximum time step (2 ps), chosen by the convergence check in the datasheet.
.tran 1p 7n 0 2p
.meas tran t_first when v(ckp)='vdd/2' rise=6
.meas tran t_last  when v(ckp)='vdd/2' rise=14

.control
* A failed measure keeps its old value, so each is cleared before it runs. Vectors die with their plot at the
* next run, so the bottom frequency is kept in a variable.
let half = @vdd[dc] / 2
let vtop = @vdd[dc] - 0.2
let vrail = @vdd[dc]
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $band
  alterparam vin = 0.2
  reset
  run
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(ckp)=$&half rise=6
  meas tran t2 when v(ckp)=$&half rise=14
  let bottom = 8 / (t2 - t1) / 1e9
  set fbottom = "$&bottom"
  alterparam vin = $&vtop
  reset
  run
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(ckp)=$&half rise=6
  meas tran t2 when v(ckp)=$&half rise=14
  let top = 8 / (t2 - t1) / 1e9
  echo band $band f_bottom = $fbottom f_top = $&top
end

* clamps: top band, VI at the rail, VP past its clamp
alterparam code = 15
alterparam vin = $&vrail
alterparam vpoff = 0.2
reset
run
let t1 = 0
let t2 = 0
meas tran t1 when v(ckp)=$&half rise=6
meas tran t2 when v(ckp)=$&half rise=14
let fastest = 8 / (t2 - t1) / 1e9
echo clamped f_max = $&fastest

* Batch ngspice runs the last analysis again after the control block unless told to quit.
quit
.endc
.end
