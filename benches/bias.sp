bias testbench
* ---------------------------------------------------------------------------
* bias.sp  Bias cell currents, VMID, start-up and temperature
* ---------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias.sp

.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 ccm=1

* ---------------------------------------------------------------------------
* Running copy, PD tied low from the DC operating point
* ---------------------------------------------------------------------------
Vsup_run vdd_run 0 {vdd}
Xrun vdd_run 0 0 ibv_run ibp_run ibd_run ibb_run vmid_run bias
Cm_run vmid_run 0 10p

* consumer mirrors
Nmv_run dv_run ibv_run 0 0 nmos_lvt l=42n nfin=2
Nmp_run dp_run ibp_run 0 0 nmos_lvt l=42n nfin=2
Nmd_run dd_run ibd_run 0 0 nmos_lvt l=42n nfin=2
Nmb_run db_run ibb_run 0 0 nmos_lvt l=42n nfin=2
Vmv_run dv_run 0 0.35
Vmp_run dp_run 0 0.35
Vmd_run dd_run 0 0.35
Vmb_run db_run 0 0.35

* Zero-average square current into VMID once settled, a stand-in for the
* proportional pump's pulses through R_P.
Ipump_run 0 vmid_run PULSE(0 20u 100n 30p 30p 1.64n 3.33n 9)
Ipumn_run vmid_run 0 PULSE(0 20u 101.67n 30p 30p 1.64n 3.33n 9)

* ---------------------------------------------------------------------------
* Stepped copy, PD falls at 5 ns
* ---------------------------------------------------------------------------
Vsup_step vdd_step 0 {vdd}
Vpd pd_step 0 PULSE({vdd} 0 5n 50p 50p 1 2)
Xstep vdd_step 0 pd_step ibv_step ibp_step ibd_step ibb_step vmid_step bias
Cm_step vmid_step 0 10p

Nmv_step dv_step ibv_step 0 0 nmos_lvt l=42n nfin=2
Nmp_step dp_step ibp_step 0 0 nmos_lvt l=42n nfin=2
Nmd_step dd_step ibd_step 0 0 nmos_lvt l=42n nfin=2
Nmb_step db_step ibb_step 0 0 nmos_lvt l=42n nfin=2
Vmv_step dv_step 0 0.35
Vmp_step dp_step 0 0.35
Vmd_step dd_step 0 0.35
Vmb_step db_step 0 0.35

.tran 2p 135n

.control
run

* running copy at the DC point and after 95 ns
meas tran ibv_dc find i(Vmv_run) at=0
meas tran ibv_a  avg  i(Vmv_run) from=90n to=95n
meas tran ibp_a  avg  i(Vmp_run) from=90n to=95n
meas tran ibd_a  avg  i(Vmd_run) from=90n to=95n
meas tran ibb_a  avg  i(Vmb_run) from=90n to=95n
meas tran vmid_a avg  v(vmid_run) from=90n to=95n
meas tran isup_a avg  i(Vsup_run) from=90n to=95n
let ibv_dc_ua = -ibv_dc * 1e6
let ibv_ua  = -ibv_a * 1e6
let ibp_ua  = -ibp_a * 1e6
let ibd_ua  = -ibd_a * 1e6
let ibb_ua  = -ibb_a * 1e6
let vmid_v  = vmid_a
let isup_ua = -isup_a * 1e6
let iout_ua = ibv_ua + ibp_ua + ibd_ua + ibb_ua
let power_uw      = isup_ua * v(vdd_run)[0]
let power_core_uw = (isup_ua - iout_ua) * v(vdd_run)[0]

* VMID under pump pulses
meas tran vmid_hi max v(vmid_run) from=100n to=130n
meas tran vmid_lo min v(vmid_run) from=100n to=130n
let vmid_ripple_mv = (vmid_hi - vmid_lo) * 1e3

* start-up after PD falls
meas tran isup_off avg i(Vsup_step) from=1n to=4n
let isup_pd_na = -isup_off * 1e9
meas tran ibv_end  avg i(Vmv_step) from=90n to=95n
meas tran vmid_end avg v(vmid_step) from=90n to=95n
let pd_fall = 5n
let ibv_step = i(Vmv_step)
let vmid_step_v = v(vmid_step)
let late = (abs(ibv_step - ibv_end) gt 0.02 * abs(ibv_end)) or (abs(vmid_step_v - vmid_end) gt 5m)
let before = time le 95n
let last_late = vecmax(late * before * time)
let settle_ns = (last_late - pd_fall - 25p) * 1e9

echo "ibv_dc_ua = $&ibv_dc_ua"
echo "ibv_ua = $&ibv_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibd_ua = $&ibd_ua"
echo "ibb_ua = $&ibb_ua"
echo "vmid_v = $&vmid_v"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
echo "settle_ns = $&settle_ns"
echo "isup_pd_na = $&isup_pd_na"
echo "isup_ua = $&isup_ua"
echo "power_uw = $&power_uw"
echo "power_core_uw = $&power_core_uw"

* IBV against temperature at this corner's models and supply
dc temp -40 125 15
let ibv_t = -i(Vmv_run) * 1e6
print ibv_t
meas dc ibv_cold find ibv_t at=-40
meas dc ibv_hot  find ibv_t at=125
let ibv_rise_pct = (ibv_hot / ibv_cold - 1) * 100
echo "ibv_cold_ua = $&ibv_cold"
echo "ibv_hot_ua = $&ibv_hot"
echo "ibv_rise_pct = $&ibv_rise_pct"
quit
.endc
.end
