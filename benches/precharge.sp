Lector precharge bench: the pump's hold path from 0 V into the line's control, and one pump's up and down currents
.include header.spice
.include cells.spice
.option method=gear

* supply ramp, with hold high and the detector's outputs off as while the search precharges
vsupply vdd 0 pwl(0 0 20n {vdd})
vhigh high_src 0 pwl(0 0 20n {vdd})
rhold high_src hold 50
rupb high_src upb 50
rdnb high_src dnb 50
vlow low_src 0 0
rup low_src up 50
rdn low_src dn 50
xpump vdd 0 up upb dn dnb hold vctrl chargepump

* the line loads the control, its input and bank held low
rrefo low_src refo 50
rrun low_src run 50
rlaunch low_src launch 50
rbank0 low_src bank0 50
rbank1 low_src bank1 50
rbank2 low_src bank2 50
xline vdd 0 vctrl refo run launch bank0 bank1 bank2 refd fbk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vref dline
xwire_vctrl vctrl 0 cparasitic c=20f

* second pump into a control held at vdd/2: both sources on to 500 ns, then the up source alone
* The pump's bias takes a few hundred ns to start at slow_cold, so both currents are read after it.
vpulse pulse_src 0 pwl(0 0 20n {vdd} 500n {vdd} 500.2n 0)
vpulseb pulseb_src 0 pwl(0 0 500n 0 500.2n {vdd})
rcup high_src cup 50
rcupb low_src cupb 50
rcdn pulse_src cdn 50
rcdnb pulseb_src cdnb 50
rchold low_src chold 50
vforce force 0 {vdd/2}
vsense force cvctrl 0
xcurrent vdd 0 cup cupb cdn cdnb chold cvctrl chargepump

.control
tran 100p 600n 0 1n
meas tran supply find v(vdd) at=595n
meas tran vctrl_trial find v(vctrl) at=270n
meas tran mid_settled find v(xpump.mid) at=595n
meas tran net avg i(vsense) from=470n to=495n
meas tran up avg i(vsense) from=570n to=595n
* residual: the control as the first trial would start, against the mid tap once the pump's bias has settled
let residual = 1e3 * (vctrl_trial - mid_settled)
let offset = 1e3 * (mid_settled - supply / 2)
let icp = -1e6 * up
let mismatch = 100 * net / up
echo "precharge_residual_mv = $&residual"
echo "mid_offset_mv = $&offset"
echo "icp_ua = $&icp"
echo "pump_mismatch_pct = $&mismatch"
.endc
.end
