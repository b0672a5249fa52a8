vco_dev: VCO frequency, tuning, swing and time-step check
* ---------------------------------------------------------------------------
* vco_dev.sp  VCO band and tuning characterization bench
* ---------------------------------------------------------------------------

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/vco.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VMID  vmid 0 {vdd/2}
VVI   vi   0 {vdd/2}
VVP   vp   0 {vdd/2}
VB0   b0   0 0
VB1   b1   0 0
VB2   b2   0 0
VB3   b3   0 0

* IBV reference
IBV   vdd  ibv 10u
NREF  ibv  ibv 0 0 nmos_lvt l=42n nfin=2

* ---------------------------------------------------------------------------
* VCO and div2 clock-input stand-in
* ---------------------------------------------------------------------------

X1 vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco
NICTL ictl ictl 0 0 nmos_lvt l=42n nfin=8

NLP1 0 ckp 0 0 nmos_lvt l=21n nfin=4
NLP2 0 ckp 0 0 nmos_lvt l=21n nfin=4
NLP3 0 ckp 0 0 nmos_lvt l=21n nfin=4
NLP4 0 ckp 0 0 nmos_lvt l=21n nfin=4
CLP  ckp 0 1f
NLN1 0 ckn 0 0 nmos_lvt l=21n nfin=4
NLN2 0 ckn 0 0 nmos_lvt l=21n nfin=4
NLN3 0 ckn 0 0 nmos_lvt l=21n nfin=4
NLN4 0 ckn 0 0 nmos_lvt l=21n nfin=4
CLN  ckn 0 1f

Cw_vdd  vdd  0 {cwire}
Cw_vi   vi   0 {cwire}
Cw_vp   vp   0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_ibv  ibv  0 {cwire}
Cw_ckp  ckp  0 {cwire}
Cw_ckn  ckn  0 {cwire}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* The ring starts from the DC operating point without an .ic. Frequency is
* taken over five CKP periods after 2 ns.
.control
op
let supply = v(vdd)
set vsup = "$&supply"
let half = supply/2
set vhalf = "$&half"
let low = 0.2
let high = supply - 0.2
set vlow = "$&low"
set vhigh = "$&high"

* band and VI table (vi1 = 0.2 V, vi2 = VMID, vi3 = vdd - 0.2 V)
foreach code 0 8 15
  let bit0 = ($code - 2*floor($code/2))*$vsup
  let bit1 = (floor($code/2) - 2*floor($code/4))*$vsup
  let bit2 = (floor($code/4) - 2*floor($code/8))*$vsup
  let bit3 = floor($code/8)*$vsup
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vvp dc = $vhalf
  foreach point 1 2 3
    if $point = 1
      alter vvi dc = $vlow
    end
    if $point = 2
      alter vvi dc = $vhalf
    end
    if $point = 3
      alter vvi dc = $vhigh
    end
    tran 2p 5n
    meas tran ta when v(ckp)=$vhalf rise=1 td=2n
    meas tran tb when v(ckp)=$vhalf rise=6 td=2n
    let freq = 5/(tb - ta)/1e9
    echo "f_code{$code}_vi{$point} = $&freq"
  end
end

* VP steps at code 8, VI at VMID (vp1 = VMID - 0.1 V, vp2 = VMID + 0.1 V)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
alter vvi dc = $vhalf
foreach vpstep 1 2
  let vpv = $vhalf - 0.1
  if $vpstep = 2
    let vpv = $vhalf + 0.1
  end
  alter vvp dc = $&vpv
  tran 2p 5n
  meas tran ta when v(ckp)=$vhalf rise=1 td=2n
  meas tran tb when v(ckp)=$vhalf rise=6 td=2n
  let freq = 5/(tb - ta)/1e9
  echo "f_code8_vp{$vpstep} = $&freq"
end

* swing, crossing, edges and supply current at code 8, VMID
alter vvp dc = $vhalf
tran 2p 5n
let lo20 = 0.2*$vsup
let hi80 = 0.8*$vsup
meas tran ckp_max max v(ckp) from=2n to=5n
meas tran ckp_min min v(ckp) from=2n to=5n
meas tran ckn_max max v(ckn) from=2n to=5n
meas tran ckn_min min v(ckn) from=2n to=5n
meas tran vcross find v(ckp) when v(ckp)=v(ckn) td=2n cross=3
meas tran t20r when v(ckp)=$&lo20 rise=2 td=2n
meas tran t80r when v(ckp)=$&hi80 rise=1 td=$&t20r
meas tran t80f when v(ckp)=$&hi80 fall=2 td=2n
meas tran t20f when v(ckp)=$&lo20 fall=1 td=$&t80f
let trise = t80r - t20r
let tfall = t20f - t80f
meas tran isupply avg i(vdd) from=2n to=5n
let idd_ua = -isupply*1e6
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo "idd_ua = $&idd_ua"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"

* time-step check at code 8, VMID
foreach step 4p 2p 1p 0.5p
  tran $step 5n
  meas tran ta when v(ckp)=$vhalf rise=1 td=2n
  meas tran tb when v(ckp)=$vhalf rise=6 td=2n
  let freq = 5/(tb - ta)/1e9
  echo "f_step{$step} = $&freq"
end
quit
.endc

.end
