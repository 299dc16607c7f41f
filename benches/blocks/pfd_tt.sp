pfd block bench
.include $ROOT/circuit/pfd.sp
.include $ROOT/circuit/chargepump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies
* start from the operating point with rst high, which fixes both flops; from a supply ramp the pump
* bias needs about 100 ns to settle at slow_cold
vdd vdd 0 {vdd}
vpfd vddp 0 {vdd}

* reference and feedback through 50 ohm and kit buffers
* fb leads or lags ref by 0, 0, -200, -20, 0, +20, +200 and 0 ps in the eight cycles
vref srcr 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
vfb srcf 0 pwl(0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0
+ 15n 0 15.15n {vdd} 20n {vdd} 20.15n 0
+ 24.8n 0 24.95n {vdd} 29.8n {vdd} 29.95n 0
+ 34.98n 0 35.13n {vdd} 39.98n {vdd} 40.13n 0
+ 45n 0 45.15n {vdd} 50n {vdd} 50.15n 0
+ 55.02n 0 55.17n {vdd} 60.02n {vdd} 60.17n 0
+ 65.2n 0 65.35n {vdd} 70.2n {vdd} 70.35n 0
+ 75n 0 75.15n {vdd})
rsr srcr inr 50
rsf srcf inf 50
xbr ref inr vdd 0 sg13g2_buf_1
xbf fb inf vdd 0 sg13g2_buf_1
xwr ref 0 cparasitic c=3f
xwf fb 0 cparasitic c=3f

* rst high in the first and last cycles, released on a falling edge of ref
vrst srcrst 0 pwl(0 {vdd} 10.4n {vdd} 10.55n 0 70.4n 0 70.55n {vdd})
rrst srcrst rst 50

xpfd vddp 0 ref fb rst up upb dn dnb pfd

* pump as the load, vctrl held so its charge can be integrated
xwu up 0 cparasitic c=2f
xwub upb 0 cparasitic c=2f
xwd dn 0 cparasitic c=2f
xwdb dnb 0 cparasitic c=2f
vhold srchold 0 0
rhold srchold hold 50
xcp vdd 0 up upb dn dnb hold vctrl chargepump
vctrl vctrl 0 {vdd/2}

.save v(up) v(dn) v(upb) v(dnb) v(ref) v(fb) v(xpfd.rs) i(vctrl) i(vpfd)
.tran 5p 80n

* pulse widths per phase step
.meas tran up_m200 trig v(up) val={vdd/2} rise=1 td=24n targ v(up) val={vdd/2} fall=1 td=24n
.meas tran dn_m200 trig v(dn) val={vdd/2} rise=1 td=24n targ v(dn) val={vdd/2} fall=1 td=24n
.meas tran up_m20 trig v(up) val={vdd/2} rise=1 td=34n targ v(up) val={vdd/2} fall=1 td=34n
.meas tran dn_m20 trig v(dn) val={vdd/2} rise=1 td=34n targ v(dn) val={vdd/2} fall=1 td=34n
.meas tran up_0 trig v(up) val={vdd/2} rise=1 td=44n targ v(up) val={vdd/2} fall=1 td=44n
.meas tran dn_0 trig v(dn) val={vdd/2} rise=1 td=44n targ v(dn) val={vdd/2} fall=1 td=44n
.meas tran up_p20 trig v(up) val={vdd/2} rise=1 td=54n targ v(up) val={vdd/2} fall=1 td=54n
.meas tran dn_p20 trig v(dn) val={vdd/2} rise=1 td=54n targ v(dn) val={vdd/2} fall=1 td=54n
.meas tran up_p200 trig v(up) val={vdd/2} rise=1 td=64n targ v(up) val={vdd/2} fall=1 td=64n
.meas tran dn_p200 trig v(dn) val={vdd/2} rise=1 td=64n targ v(dn) val={vdd/2} fall=1 td=64n
.meas tran upb_0 trig v(upb) val={vdd/2} fall=1 td=44n targ v(upb) val={vdd/2} rise=1 td=44n
.meas tran dnb_0 trig v(dnb) val={vdd/2} fall=1 td=44n targ v(dnb) val={vdd/2} rise=1 td=44n
.meas tran reset_0 trig v(xpfd.rs) val={vdd/2} rise=1 td=44n targ v(xpfd.rs) val={vdd/2} fall=1 td=44n
.meas tran skew_up_rise trig v(up) val={vdd/2} rise=1 td=44n targ v(upb) val={vdd/2} fall=1 td=44n
.meas tran skew_up_fall trig v(up) val={vdd/2} fall=1 td=44n targ v(upb) val={vdd/2} rise=1 td=44n
.meas tran skew_dn_rise trig v(dn) val={vdd/2} rise=1 td=44n targ v(dnb) val={vdd/2} fall=1 td=44n
.meas tran skew_dn_fall trig v(dn) val={vdd/2} fall=1 td=44n targ v(dnb) val={vdd/2} rise=1 td=44n
.meas tran ref_to_up trig v(ref) val={vdd/2} rise=1 td=44n targ v(up) val={vdd/2} rise=1 td=44n
.meas tran fb_to_dn trig v(fb) val={vdd/2} rise=1 td=44n targ v(dn) val={vdd/2} rise=1 td=44n

* charge into vctrl per cycle, positive when the pump raises vctrl
.meas tran q_m200 integ i(vctrl) from=24n to=34n
.meas tran q_m20 integ i(vctrl) from=34n to=44n
.meas tran q_0 integ i(vctrl) from=44n to=54n
.meas tran q_p20 integ i(vctrl) from=54n to=64n
.meas tran q_p200 integ i(vctrl) from=64n to=74n
.meas tran q_idle integ i(vctrl) from=10.6n to=14.6n

* rst held high
.meas tran up_rst_max max v(up) from=71n to=80n
.meas tran dn_rst_max max v(dn) from=71n to=80n
.meas tran up_rst_first max v(up) from=2n to=10n
.meas tran dn_rst_first max v(dn) from=2n to=10n

* supply of the pfd over one cycle at zero phase
.meas tran pfd_i avg i(vpfd) from=44n to=54n

.meas tran icp_fit_ua param='1e6 * (q_p200 - q_m200) / 400e-12'
.meas tran gain_zero_ua param='1e6 * (q_p20 - q_m20) / 40e-12'
.meas tran offset_ps param='1e18 * q_0 / gain_zero_ua'
.meas tran pfd_power_uw param='-1e6 * pfd_i * vdd'

.end
