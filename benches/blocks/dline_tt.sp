dline block bench at tt

.include $ROOT/circuit/dline.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsupply vdd 0 dc {vdd} pwl(0 0 2n {vdd})
vloads vddl 0 dc {vdd} pwl(0 0 2n {vdd})
vbias vddb 0 dc {vdd} pwl(0 0 2n {vdd})

* reference, mode and control inputs
vclock clock 0 dc 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclock clock refo 50
vrun runsource 0 dc {vdd} pwl(0 0 2n {vdd})
rrun runsource run 50
vlaunch launchsource 0 0
rlaunch launchsource launch 50
vcontrol controlsource 0 dc {vdd/2} ac 1 pwl(0n {vdd/2} 40n {vdd/2} 40.2n {vdd/2} 80n {vdd/2} 80.2n {vdd/2} 120n {vdd/2} 120.2n {vdd/2} 160n {vdd/2} 160.2n {vdd/2} 200n {vdd/2} 200.2n {vdd/2} 240n {vdd/2} 240.2n {vdd/2} 280n {vdd/2} 280.2n {vdd/2} 320n {vdd/2} 320.2n 0.56 360n 0.56 360.2n 0.53 400n 0.53)
rcontrol controlsource vctrl 50
vbank0 banksource0 0 dc 0 pwl(0n 0 40n 0 40.15n {vdd} 80n {vdd} 80.15n 0 120n 0 120.15n {vdd} 160n {vdd} 160.15n 0 200n 0 200.15n {vdd} 240n {vdd} 240.15n 0 280n 0 280.15n {vdd} 320n {vdd} 320.15n 0 360n 0 360.15n 0 400n 0)
rbank0 banksource0 bank0 50
vbank1 banksource1 0 dc 0 pwl(0n 0 40n 0 40.15n 0 80n 0 80.15n {vdd} 120n {vdd} 120.15n {vdd} 160n {vdd} 160.15n 0 200n 0 200.15n 0 240n 0 240.15n {vdd} 280n {vdd} 280.15n {vdd} 320n {vdd} 320.15n {vdd} 360n {vdd} 360.15n {vdd} 400n {vdd})
rbank1 banksource1 bank1 50
vbank2 banksource2 0 dc 0 pwl(0n 0 40n 0 40.15n 0 80n 0 80.15n 0 120n 0 120.15n 0 160n 0 160.15n {vdd} 200n {vdd} 200.15n {vdd} 240n {vdd} 240.15n {vdd} 280n {vdd} 280.15n {vdd} 320n {vdd} 320.15n 0 360n 0 360.15n 0 400n 0)
rbank2 banksource2 bank2 50

* block
xline vdd 0 vctrl refo run launch bank0 bank1 bank2 refd fbk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vref dline

* copy of the bias on its own supply for its current
xcopy vddb 0 vctrl vpcopy vrefcopy dline_bias

* tap loads: two register inputs and a wire
xra1 0 tap1 0 0 sg13_lv_nmos w=1u l=0.13u
xrb1 0 tap1 0 0 sg13_lv_nmos w=1u l=0.13u
xw1 tap1 0 cparasitic c=5f
xra2 0 tap2 0 0 sg13_lv_nmos w=1u l=0.13u
xrb2 0 tap2 0 0 sg13_lv_nmos w=1u l=0.13u
xw2 tap2 0 cparasitic c=5f
xra3 0 tap3 0 0 sg13_lv_nmos w=1u l=0.13u
xrb3 0 tap3 0 0 sg13_lv_nmos w=1u l=0.13u
xw3 tap3 0 cparasitic c=5f
xra4 0 tap4 0 0 sg13_lv_nmos w=1u l=0.13u
xrb4 0 tap4 0 0 sg13_lv_nmos w=1u l=0.13u
xw4 tap4 0 cparasitic c=5f
xra5 0 tap5 0 0 sg13_lv_nmos w=1u l=0.13u
xrb5 0 tap5 0 0 sg13_lv_nmos w=1u l=0.13u
xw5 tap5 0 cparasitic c=5f
xra6 0 tap6 0 0 sg13_lv_nmos w=1u l=0.13u
xrb6 0 tap6 0 0 sg13_lv_nmos w=1u l=0.13u
xw6 tap6 0 cparasitic c=5f
xra7 0 tap7 0 0 sg13_lv_nmos w=1u l=0.13u
xrb7 0 tap7 0 0 sg13_lv_nmos w=1u l=0.13u
xw7 tap7 0 cparasitic c=5f
xra8 0 tap8 0 0 sg13_lv_nmos w=1u l=0.13u
xrb8 0 tap8 0 0 sg13_lv_nmos w=1u l=0.13u
xw8 tap8 0 cparasitic c=5f
xra9 0 tap9 0 0 sg13_lv_nmos w=1u l=0.13u
xrb9 0 tap9 0 0 sg13_lv_nmos w=1u l=0.13u
xw9 tap9 0 cparasitic c=5f
xra10 0 tap10 0 0 sg13_lv_nmos w=1u l=0.13u
xrb10 0 tap10 0 0 sg13_lv_nmos w=1u l=0.13u
xw10 tap10 0 cparasitic c=5f
xra11 0 tap11 0 0 sg13_lv_nmos w=1u l=0.13u
xrb11 0 tap11 0 0 sg13_lv_nmos w=1u l=0.13u
xw11 tap11 0 cparasitic c=5f
xra12 0 tap12 0 0 sg13_lv_nmos w=1u l=0.13u
xrb12 0 tap12 0 0 sg13_lv_nmos w=1u l=0.13u
xw12 tap12 0 cparasitic c=5f
xra13 0 tap13 0 0 sg13_lv_nmos w=1u l=0.13u
xrb13 0 tap13 0 0 sg13_lv_nmos w=1u l=0.13u
xw13 tap13 0 cparasitic c=5f
xra14 0 tap14 0 0 sg13_lv_nmos w=1u l=0.13u
xrb14 0 tap14 0 0 sg13_lv_nmos w=1u l=0.13u
xw14 tap14 0 cparasitic c=5f
xra15 0 tap15 0 0 sg13_lv_nmos w=1u l=0.13u
xrb15 0 tap15 0 0 sg13_lv_nmos w=1u l=0.13u
xw15 tap15 0 cparasitic c=5f
xra16 0 tap16 0 0 sg13_lv_nmos w=1u l=0.13u
xrb16 0 tap16 0 0 sg13_lv_nmos w=1u l=0.13u
xw16 tap16 0 cparasitic c=5f
xra17 0 tap17 0 0 sg13_lv_nmos w=1u l=0.13u
xrb17 0 tap17 0 0 sg13_lv_nmos w=1u l=0.13u
xw17 tap17 0 cparasitic c=5f
xra18 0 tap18 0 0 sg13_lv_nmos w=1u l=0.13u
xrb18 0 tap18 0 0 sg13_lv_nmos w=1u l=0.13u
xw18 tap18 0 cparasitic c=5f
xra19 0 tap19 0 0 sg13_lv_nmos w=1u l=0.13u
xrb19 0 tap19 0 0 sg13_lv_nmos w=1u l=0.13u
xw19 tap19 0 cparasitic c=5f
xra20 0 tap20 0 0 sg13_lv_nmos w=1u l=0.13u
xrb20 0 tap20 0 0 sg13_lv_nmos w=1u l=0.13u
xw20 tap20 0 cparasitic c=5f
xra21 0 tap21 0 0 sg13_lv_nmos w=1u l=0.13u
xrb21 0 tap21 0 0 sg13_lv_nmos w=1u l=0.13u
xw21 tap21 0 cparasitic c=5f
xra22 0 tap22 0 0 sg13_lv_nmos w=1u l=0.13u
xrb22 0 tap22 0 0 sg13_lv_nmos w=1u l=0.13u
xw22 tap22 0 cparasitic c=5f
xra23 0 tap23 0 0 sg13_lv_nmos w=1u l=0.13u
xrb23 0 tap23 0 0 sg13_lv_nmos w=1u l=0.13u
xw23 tap23 0 cparasitic c=5f
xra24 0 tap24 0 0 sg13_lv_nmos w=1u l=0.13u
xrb24 0 tap24 0 0 sg13_lv_nmos w=1u l=0.13u
xw24 tap24 0 cparasitic c=5f
xra25 0 tap25 0 0 sg13_lv_nmos w=1u l=0.13u
xrb25 0 tap25 0 0 sg13_lv_nmos w=1u l=0.13u
xw25 tap25 0 cparasitic c=5f
xra26 0 tap26 0 0 sg13_lv_nmos w=1u l=0.13u
xrb26 0 tap26 0 0 sg13_lv_nmos w=1u l=0.13u
xw26 tap26 0 cparasitic c=5f
xra27 0 tap27 0 0 sg13_lv_nmos w=1u l=0.13u
xrb27 0 tap27 0 0 sg13_lv_nmos w=1u l=0.13u
xw27 tap27 0 cparasitic c=5f
xra28 0 tap28 0 0 sg13_lv_nmos w=1u l=0.13u
xrb28 0 tap28 0 0 sg13_lv_nmos w=1u l=0.13u
xw28 tap28 0 cparasitic c=5f
xra29 0 tap29 0 0 sg13_lv_nmos w=1u l=0.13u
xrb29 0 tap29 0 0 sg13_lv_nmos w=1u l=0.13u
xw29 tap29 0 cparasitic c=5f
xra30 0 tap30 0 0 sg13_lv_nmos w=1u l=0.13u
xrb30 0 tap30 0 0 sg13_lv_nmos w=1u l=0.13u
xw30 tap30 0 cparasitic c=5f
xra31 0 tap31 0 0 sg13_lv_nmos w=1u l=0.13u
xrb31 0 tap31 0 0 sg13_lv_nmos w=1u l=0.13u
xw31 tap31 0 cparasitic c=5f
xra32 0 tap32 0 0 sg13_lv_nmos w=1u l=0.13u
xrb32 0 tap32 0 0 sg13_lv_nmos w=1u l=0.13u
xw32 tap32 0 cparasitic c=5f

* refd and fbk loads: the pfd input and the search flop buffer
xirefd refdi refd vddl 0 sg13g2_inv_1
xbrefd refdb refd vddl 0 sg13g2_buf_1
xwrefd refd 0 cparasitic c=5f
xifbk fbki fbk vddl 0 sg13g2_inv_1
xbfbk fbkb fbk vddl 0 sg13g2_buf_1
xwfbk fbk 0 cparasitic c=5f

* register inputs on vref
* The firing bank is modelled by stepping the input devices' source and drain from vdd to 0 for 2 ns, which
* forms their channels under vref as a firing comparator does.
vkick kicksource 0 dc {vdd} pwl(0 0 2n {vdd} 382n {vdd} 382.1n 0 384n 0 384.1n {vdd})
rkick kicksource kick 50
xka1 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb1 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka2 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb2 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka3 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb3 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka4 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb4 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka5 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb5 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka6 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb6 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka7 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb7 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka8 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb8 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka9 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb9 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka10 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb10 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka11 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb11 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka12 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb12 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka13 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb13 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka14 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb14 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka15 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb15 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka16 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb16 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka17 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb17 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka18 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb18 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka19 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb19 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka20 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb20 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka21 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb21 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka22 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb22 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka23 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb23 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka24 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb24 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka25 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb25 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka26 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb26 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka27 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb27 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka28 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb28 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka29 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb29 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka30 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb30 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka31 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb31 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u
xka32 kick vref kick 0 sg13_lv_nmos w=1u l=0.13u
xkb32 0 vref 0 0 sg13_lv_nmos w=1u l=0.13u

* The bank load nodes float while their switches are off, which stalls the operating point at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* loads on vctrl and vp
save vctrl xline.vp i(vcontrol)
op
ac dec 10 1e5 1e10
let cv = -imag(i(vcontrol)) / (2 * pi * frequency)
meas ac cvctrl find cv at=1e6
let gain = mag(v(xline.vp) / v(vctrl))
meas ac gain_low find gain at=1e5
let gain_pole = gain_low / sqrt(2)
meas ac vp_pole when gain=gain_pole
let vctrl_cap_pf = 1e12 * cvctrl
let vp_pole_ns = 1e9 / (2 * pi * vp_pole)
echo "vctrl_cap_pf = $&vctrl_cap_pf"
echo "vp_pole_ns = $&vp_pole_ns"
destroy all

* transient over the bank codes, then two control levels at the kept code
save refd fbk xline.line tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vref xline.vp vdd i(vsupply) i(vbias) i(vcontrol)
tran 20p 400n
meas tran supply find v(vdd) at=4n
let half = supply / 2

* line delays, refd to fbk and line input to tap 32, on the second wave of each point
meas tran d0 trig v(refd) val=$&half rise=2 targ v(fbk) val=$&half rise=2
meas tran a0 when v(xline.line)=$&half rise=1 td=14n
let after = a0 + d0 - 2e-9
meas tran b0 when v(tap32)=$&half rise=1 td=$&after
let d0ns = 1e9 * d0
let l0ns = 1e9 * (b0 - a0)
echo "delay_code0_ns = $&d0ns"
echo "line_code0_ns = $&l0ns"
meas tran d1 trig v(refd) val=$&half rise=6 targ v(fbk) val=$&half rise=6
meas tran a1 when v(xline.line)=$&half rise=1 td=54n
let after = a1 + d1 - 2e-9
meas tran b1 when v(tap32)=$&half rise=1 td=$&after
let d1ns = 1e9 * d1
let l1ns = 1e9 * (b1 - a1)
echo "delay_code1_ns = $&d1ns"
echo "line_code1_ns = $&l1ns"
meas tran d2 trig v(refd) val=$&half rise=10 targ v(fbk) val=$&half rise=10
meas tran a2 when v(xline.line)=$&half rise=1 td=94n
let after = a2 + d2 - 2e-9
meas tran b2 when v(tap32)=$&half rise=1 td=$&after
let d2ns = 1e9 * d2
let l2ns = 1e9 * (b2 - a2)
echo "delay_code2_ns = $&d2ns"
echo "line_code2_ns = $&l2ns"
meas tran d3 trig v(refd) val=$&half rise=14 targ v(fbk) val=$&half rise=14
meas tran a3 when v(xline.line)=$&half rise=1 td=134n
let after = a3 + d3 - 2e-9
meas tran b3 when v(tap32)=$&half rise=1 td=$&after
let d3ns = 1e9 * d3
let l3ns = 1e9 * (b3 - a3)
echo "delay_code3_ns = $&d3ns"
echo "line_code3_ns = $&l3ns"
meas tran d4 trig v(refd) val=$&half rise=18 targ v(fbk) val=$&half rise=18
meas tran a4 when v(xline.line)=$&half rise=1 td=174n
let after = a4 + d4 - 2e-9
meas tran b4 when v(tap32)=$&half rise=1 td=$&after
let d4ns = 1e9 * d4
let l4ns = 1e9 * (b4 - a4)
echo "delay_code4_ns = $&d4ns"
echo "line_code4_ns = $&l4ns"
meas tran d5 trig v(refd) val=$&half rise=22 targ v(fbk) val=$&half rise=22
meas tran a5 when v(xline.line)=$&half rise=1 td=214n
let after = a5 + d5 - 2e-9
meas tran b5 when v(tap32)=$&half rise=1 td=$&after
let d5ns = 1e9 * d5
let l5ns = 1e9 * (b5 - a5)
echo "delay_code5_ns = $&d5ns"
echo "line_code5_ns = $&l5ns"
meas tran d6 trig v(refd) val=$&half rise=26 targ v(fbk) val=$&half rise=26
meas tran a6 when v(xline.line)=$&half rise=1 td=254n
let after = a6 + d6 - 2e-9
meas tran b6 when v(tap32)=$&half rise=1 td=$&after
let d6ns = 1e9 * d6
let l6ns = 1e9 * (b6 - a6)
echo "delay_code6_ns = $&d6ns"
echo "line_code6_ns = $&l6ns"
meas tran d7 trig v(refd) val=$&half rise=30 targ v(fbk) val=$&half rise=30
meas tran a7 when v(xline.line)=$&half rise=1 td=294n
let after = a7 + d7 - 2e-9
meas tran b7 when v(tap32)=$&half rise=1 td=$&after
let d7ns = 1e9 * d7
let l7ns = 1e9 * (b7 - a7)
echo "delay_code7_ns = $&d7ns"
echo "line_code7_ns = $&l7ns"
meas tran d8 trig v(refd) val=$&half rise=34 targ v(fbk) val=$&half rise=34
meas tran a8 when v(xline.line)=$&half rise=1 td=334n
let after = a8 + d8 - 2e-9
meas tran b8 when v(tap32)=$&half rise=1 td=$&after
let d8ns = 1e9 * d8
let l8ns = 1e9 * (b8 - a8)
echo "delay_near_ns = $&d8ns"
echo "line_near_ns = $&l8ns"
meas tran d9 trig v(refd) val=$&half rise=38 targ v(fbk) val=$&half rise=38
meas tran a9 when v(xline.line)=$&half rise=1 td=374n
let after = a9 + d9 - 2e-9
meas tran b9 when v(tap32)=$&half rise=1 td=$&after
let d9ns = 1e9 * d9
let l9ns = 1e9 * (b9 - a9)
echo "delay_far_ns = $&d9ns"
echo "line_far_ns = $&l9ns"

* lock level and delay gain
let kd_ns_per_v = (d8ns - d9ns) / (0.56 - 0.53)
let vctrl_lock = 0.56 + (10 - d8ns) / kd_ns_per_v
echo "kd_ns_per_v = $&kd_ns_per_v"
echo "vctrl_lock_v = $&vctrl_lock"
meas tran q integ i(vcontrol) from=360n to=380n
let vctrl_step_cap_pf = 1e12 * q / (0.53 - 0.56)
echo "vctrl_step_cap_pf = $&vctrl_step_cap_pf"

* tap times of one wave near lock
let times = vector(33)
meas tran t0 when v(xline.line)=$&half rise=34
let times[0] = t0
meas tran t1 when v(tap1)=$&half rise=34
let times[1] = t1
meas tran t2 when v(tap2)=$&half rise=34
let times[2] = t2
meas tran t3 when v(tap3)=$&half rise=34
let times[3] = t3
meas tran t4 when v(tap4)=$&half rise=34
let times[4] = t4
meas tran t5 when v(tap5)=$&half rise=34
let times[5] = t5
meas tran t6 when v(tap6)=$&half rise=34
let times[6] = t6
meas tran t7 when v(tap7)=$&half rise=34
let times[7] = t7
meas tran t8 when v(tap8)=$&half rise=34
let times[8] = t8
meas tran t9 when v(tap9)=$&half rise=34
let times[9] = t9
meas tran t10 when v(tap10)=$&half rise=34
let times[10] = t10
meas tran t11 when v(tap11)=$&half rise=34
let times[11] = t11
meas tran t12 when v(tap12)=$&half rise=34
let times[12] = t12
meas tran t13 when v(tap13)=$&half rise=34
let times[13] = t13
meas tran t14 when v(tap14)=$&half rise=34
let times[14] = t14
meas tran t15 when v(tap15)=$&half rise=34
let times[15] = t15
meas tran t16 when v(tap16)=$&half rise=34
let times[16] = t16
meas tran t17 when v(tap17)=$&half rise=34
let times[17] = t17
meas tran t18 when v(tap18)=$&half rise=34
let times[18] = t18
meas tran t19 when v(tap19)=$&half rise=34
let times[19] = t19
meas tran t20 when v(tap20)=$&half rise=34
let times[20] = t20
meas tran t21 when v(tap21)=$&half rise=34
let times[21] = t21
meas tran t22 when v(tap22)=$&half rise=34
let times[22] = t22
meas tran t23 when v(tap23)=$&half rise=34
let times[23] = t23
meas tran t24 when v(tap24)=$&half rise=34
let times[24] = t24
meas tran t25 when v(tap25)=$&half rise=34
let times[25] = t25
meas tran t26 when v(tap26)=$&half rise=34
let times[26] = t26
meas tran t27 when v(tap27)=$&half rise=34
let times[27] = t27
meas tran t28 when v(tap28)=$&half rise=34
let times[28] = t28
meas tran t29 when v(tap29)=$&half rise=34
let times[29] = t29
meas tran t30 when v(tap30)=$&half rise=34
let times[30] = t30
meas tran t31 when v(tap31)=$&half rise=34
let times[31] = t31
meas tran t32 when v(tap32)=$&half rise=34
let times[32] = t32
let first_ps = 1e12 * (times[1] - times[0])
echo "first_cell_ps = $&first_ps"
let steps = 1e12 * (times[2,32] - times[1,31])
let step_mean = mean(steps)
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let step_rms = sqrt(mean((steps - step_mean) ^ 2))
echo "tap_step_mean_ps = $&step_mean"
echo "tap_step_min_ps = $&step_min"
echo "tap_step_max_ps = $&step_max"
echo "tap_step_rms_ps = $&step_rms"

* tap 16 edges and vref
meas tran vref_v find v(vref) at=322n
echo "vref_v = $&vref_v"
let low = 0.1 * supply
let high = 0.9 * supply
let start = t16 - 1e-9
meas tran rise_low when v(tap16)=$&low rise=1 td=$&start
meas tran rise_high when v(tap16)=$&high rise=1 td=$&start
meas tran fall_high when v(tap16)=$&high fall=1 td=$&rise_high
meas tran fall_low when v(tap16)=$&low fall=1 td=$&rise_high
let below = vref_v - 0.05
let above = vref_v + 0.05
meas tran rise_below when v(tap16)=$&below rise=1 td=$&start
meas tran rise_above when v(tap16)=$&above rise=1 td=$&start
meas tran fall_above when v(tap16)=$&above fall=1 td=$&rise_high
meas tran fall_below when v(tap16)=$&below fall=1 td=$&rise_high
let slew_rise = 0.1 / (rise_above - rise_below)
let slew_fall = -0.1 / (fall_below - fall_above)
let rise_ps = 1e12 * (rise_high - rise_low)
let fall_ps = 1e12 * (fall_low - fall_high)
let slew_rise_mv_ps = 1e-9 * slew_rise
let slew_fall_mv_ps = -1e-9 * slew_fall
echo "tap_rise_ps = $&rise_ps"
echo "tap_fall_ps = $&fall_ps"
echo "tap_slew_rise_mv_ps = $&slew_rise_mv_ps"
echo "tap_slew_fall_mv_ps = $&slew_fall_mv_ps"

* power near lock
meas tran i_line avg i(vsupply) from=330n to=350n
meas tran i_bias avg i(vbias) from=330n to=350n
let power_uw = -1e6 * i_line * supply
let bias_power_uw = -1e6 * i_bias * supply
echo "power_uw = $&power_uw"
echo "bias_power_uw = $&bias_power_uw"
meas tran vp_ripple pp v(xline.vp) from=330n to=350n
let vp_ripple_mv = 1e3 * vp_ripple
echo "vp_ripple_mv = $&vp_ripple_mv"

* vref step when one bank fires
meas tran vref_before find v(vref) at=381.5n
meas tran vref_low min v(vref) from=382n to=387n
let vref_kick_mv = 1e3 * (vref_before - vref_low)
echo "vref_kick_mv = $&vref_kick_mv"
.endc

.end
