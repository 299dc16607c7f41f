chargepump block bench
.include $ROOT/circuit/chargepump.sp
.option method=gear reltol=1e-4

* static pumps: up on, down on, all off
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vhi srchi 0 {vdd}
rhi srchi hi 50
vlo srclo 0 0
rlo srclo lo 50
vforce vforce 0 0.6
vmup vforce vcup 0
vmdn vforce vcdn 0
vmoff vforce vcoff 0
xup vdd 0 hi lo lo hi lo vcup chargepump
xdn vdd 0 lo hi hi lo lo vcdn chargepump
xoff vddc 0 lo hi lo hi lo vcoff chargepump

* precharge from 0 V into the filter and 1.5 pF of starve gates, then release
vddp vddp 0 {vdd}
vhold srchold 0 pwl(0 0 1n 0 1.15n {vdd} 201n {vdd} 201.15n 0)
rhold srchold hold 50
vclear clear 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)
xclear vctrl clear 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xpre vddp 0 lo hi lo hi hold vctrl chargepump
xg1 0 vctrl 0 0 sg13_lv_nmos w=32u l=1u ng=4
xg2 0 vctrl 0 0 sg13_lv_nmos w=32u l=1u ng=4
xg3 0 vctrl 0 0 sg13_lv_nmos w=32u l=1u ng=4
xg4 0 vctrl 0 0 sg13_lv_nmos w=32u l=1u ng=4

.control
dc vforce 0.35 0.75 0.05
meas dc i_up_035 find i(vmup) at=0.35
meas dc i_up_060 find i(vmup) at=0.6
meas dc i_up_075 find i(vmup) at=0.75
meas dc i_dn_035 find i(vmdn) at=0.35
meas dc i_dn_060 find i(vmdn) at=0.6
meas dc i_dn_075 find i(vmdn) at=0.75
meas dc i_off_035 find i(vmoff) at=0.35
meas dc i_off_060 find i(vmoff) at=0.6
meas dc i_off_075 find i(vmoff) at=0.75
meas dc i_supply_off find i(vddc) at=0.6
let up035 = -1e6 * i_up_035
let up060 = -1e6 * i_up_060
let up075 = -1e6 * i_up_075
let dn035 = 1e6 * i_dn_035
let dn060 = 1e6 * i_dn_060
let dn075 = 1e6 * i_dn_075
let mismatch035 = 100 * (up035 - dn035) / dn035
let mismatch060 = 100 * (up060 - dn060) / dn060
let mismatch075 = 100 * (up075 - dn075) / dn075
let leak035 = -1e9 * i_off_035
let leak060 = -1e9 * i_off_060
let leak075 = -1e9 * i_off_075
let static_uw = -1e6 * i_supply_off * v(vddc)[0]
echo "icp_up_ua = $&up035 $&up060 $&up075 at vctrl 0.35 0.6 0.75"
echo "icp_dn_ua = $&dn035 $&dn060 $&dn075"
echo "mismatch_pct = $&mismatch035 $&mismatch060 $&mismatch075"
echo "leak_into_vctrl_na = $&leak035 $&leak060 $&leak075"
echo "static_power_uw = $&static_uw"

tran 20p 221n
meas tran vmid_hold find v(xpre.mid) at=200n
meas tran vctrl_hold find v(vctrl) at=200n
let target = 0.316 * v(vddp)[0]
meas tran t_63 when v(vctrl)=$&target rise=1
meas tran vctrl_before find v(vctrl) at=200.9n
meas tran vctrl_after find v(vctrl) at=220n
meas tran vmid_after find v(xpre.mid) at=220n
meas tran i_supply_hold avg i(vddp) from=150n to=200n
let residual_mv = 1e3 * (vmid_hold - vctrl_hold)
let tau_ns = 1e9 * (t_63 - 1.1e-9)
let release_step_mv = 1e3 * (vctrl_after - vctrl_before)
let release_step_ps = release_step_mv * 50
let hold_power_uw = -1e6 * i_supply_hold * v(vddp)[0]
let vmid_after_v = vmid_after
echo "precharge_residual_mv = $&residual_mv at 200 ns"
echo "precharge_tau_ns = $&tau_ns"
echo "release_step_mv = $&release_step_mv"
echo "release_step_ps = $&release_step_ps at 50 ns/V"
echo "hold_power_uw = $&hold_power_uw"
echo "mid_after_release_v = $&vmid_after_v"
.endc
.end
