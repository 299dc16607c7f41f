hitreg block bench
.include $ROOT/circuit/hitreg.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.param vmid={vdd/2} fine=1m coarse=0.3
.param tfall=3.23n trise=6.22n

* supplies and vref
vsup vdd 0 pwl(0 0 1n {vdd})
vfine vdd vddfine 0
vcoarse vdd vddcoarse 0
vrefsrc vrefs 0 {vmid}
rref vrefs vref 50
vrefcoarse vref vrefcoarse 0

* shared clock, rising at 2, 6, 10 and 14 ns, then low for 6 ns
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n 4)
rclk clks clk 50

* decision at 1 mv: -, +, -, + on the four edges
* This register has a vref source of its own, since the others kick the shared vref by several mV at each edge.
vreffinesrc vreffines 0 {vmid}
rreffine vreffines vreffinem 50
vreffine vreffinem vreffine 0
vinfine infines 0 pwl(0 {vmid-fine} 5n {vmid-fine} 5.1n {vmid+fine} 9n {vmid+fine} 9.1n {vmid-fine} 13n {vmid-fine} 13.1n {vmid+fine})
rinfine infines infinem 50
vtapfine infinem infine 0
xfine vddfine 0 clk infine vreffine qfine hitreg
xbuffine xfine qfine vdd 0 sg13g2_buf_1
xwirefine qfine 0 cparasitic c=10f

* large input: +, -, +, -
vincoarse incoarses 0 pwl(0 {vmid+coarse} 5n {vmid+coarse} 5.1n {vmid-coarse} 9n {vmid-coarse} 9.1n {vmid+coarse} 13n {vmid+coarse} 13.1n {vmid-coarse})
rincoarse incoarses incoarse 50
xcoarse vddcoarse 0 clk incoarse vrefcoarse qcoarse hitreg
xbufcoarse xcoarse qcoarse vdd 0 sg13g2_buf_1
xwirecoarse qcoarse 0 cparasitic c=10f

* ramp of 3 mv/ps crossing vref 0, 100, 200 and 300 ps after the clock edge at 6.05 ns
vramp1 ramp1s 0 pwl(0 {vmid-coarse} 5.95n {vmid-coarse} 6.15n {vmid+coarse})
rramp1 ramp1s ramp1 50
xramp1 vdd 0 clk ramp1 vref qramp1 hitreg
xbufram1 xramp1 qramp1 vdd 0 sg13g2_buf_1
xwireramp1 qramp1 0 cparasitic c=10f
vramp2 ramp2s 0 pwl(0 {vmid-coarse} 6.05n {vmid-coarse} 6.25n {vmid+coarse})
rramp2 ramp2s ramp2 50
xramp2 vdd 0 clk ramp2 vref qramp2 hitreg
xbufram2 xramp2 qramp2 vdd 0 sg13g2_buf_1
xwireramp2 qramp2 0 cparasitic c=10f
vramp3 ramp3s 0 pwl(0 {vmid-coarse} 6.15n {vmid-coarse} 6.35n {vmid+coarse})
rramp3 ramp3s ramp3 50
xramp3 vdd 0 clk ramp3 vref qramp3 hitreg
xbufram3 xramp3 qramp3 vdd 0 sg13g2_buf_1
xwireramp3 qramp3 0 cparasitic c=10f
vramp4 ramp4s 0 pwl(0 {vmid-coarse} 6.25n {vmid-coarse} 6.45n {vmid+coarse})
rramp4 ramp4s ramp4 50
xramp4 vdd 0 clk ramp4 vref qramp4 hitreg
xbufram4 xramp4 qramp4 vdd 0 sg13g2_buf_1
xwireramp4 qramp4 0 cparasitic c=10f

* starved tap source
* A kit inverter between weakly biased series devices gives edges of about 200 ps on the 30 fF tap, close to a
* delay-line cell. Each tap carries the register under test and an idle one of the other bank.
.subckt tap vdd vss a t bn bp
xinv t a up down sg13g2_inv_1
xdown down bn vss vss sg13_lv_nmos w=2u l=0.13u
xup up bp vdd vdd sg13_lv_pmos w=4u l=0.13u
xnode t vss cparasitic c=26f
.ends
vbn bn 0 0.75
vbp bp 0 {vdd-0.8}
vdrive drives 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
rdrive drives drive 50

* kickback: reference tap, registers idle
xtap0 vdd 0 drive tap0 bn bp tap
xidle0a vdd 0 0 tap0 vref idleq0a hitreg
xidle0b vdd 0 0 tap0 vref idleq0b hitreg

* kickback: one register evaluates before the falling crossing and precharges before the rising one
vkick1 kick1 0 pwl(0 0 {tfall-50p} 0 {tfall+50p} {vdd} {trise-50p} {vdd} {trise+50p} 0)
vkick2 kick2 0 pwl(0 0 {tfall-80p} 0 {tfall+20p} {vdd} {trise-80p} {vdd} {trise+20p} 0)
vkick3 kick3 0 pwl(0 0 {tfall-110p} 0 {tfall-10p} {vdd} {trise-110p} {vdd} {trise-10p} 0)
vkick4 kick4 0 pwl(0 0 {tfall-150p} 0 {tfall-50p} {vdd} {trise-150p} {vdd} {trise-50p} 0)
vkick5 kick5 0 pwl(0 0 {tfall-200p} 0 {tfall-100p} {vdd} {trise-200p} {vdd} {trise-100p} 0)
vkick6 kick6 0 pwl(0 0 {tfall-300p} 0 {tfall-200p} {vdd} {trise-300p} {vdd} {trise-200p} 0)
rkick1 kick1 clkkick1 50
rkick2 kick2 clkkick2 50
rkick3 kick3 clkkick3 50
rkick4 kick4 clkkick4 50
rkick5 kick5 clkkick5 50
rkick6 kick6 clkkick6 50
xtap1 vdd 0 drive tap1 bn bp tap
xfire1 vdd 0 clkkick1 tap1 vref fireq1 hitreg
xidle1 vdd 0 0 tap1 vref idleq1 hitreg
xtap2 vdd 0 drive tap2 bn bp tap
xfire2 vdd 0 clkkick2 tap2 vref fireq2 hitreg
xidle2 vdd 0 0 tap2 vref idleq2 hitreg
xtap3 vdd 0 drive tap3 bn bp tap
xfire3 vdd 0 clkkick3 tap3 vref fireq3 hitreg
xidle3 vdd 0 0 tap3 vref idleq3 hitreg
xtap4 vdd 0 drive tap4 bn bp tap
xfire4 vdd 0 clkkick4 tap4 vref fireq4 hitreg
xidle4 vdd 0 0 tap4 vref idleq4 hitreg
xtap5 vdd 0 drive tap5 bn bp tap
xfire5 vdd 0 clkkick5 tap5 vref fireq5 hitreg
xidle5 vdd 0 0 tap5 vref idleq5 hitreg
xtap6 vdd 0 drive tap6 bn bp tap
xfire6 vdd 0 clkkick6 tap6 vref fireq6 hitreg
xidle6 vdd 0 0 tap6 vref idleq6 hitreg

* kickback: both banks switching together, one evaluating while the other precharges
vswap swaps 0 pwl(0 0 1.5n 0 1.6n {vdd} {tfall-110p} {vdd} {tfall-10p} 0 {trise-110p} 0 {trise-10p} {vdd})
rswap swaps clkswap 50
xtap7 vdd 0 drive tap7 bn bp tap
xfire7 vdd 0 clkkick3 tap7 vref fireq7 hitreg
xswap7 vdd 0 clkswap tap7 vref swapq7 hitreg

.tran 2p 22n
.save v(clk) v(qfine) v(qcoarse) v(qramp1) v(qramp2) v(qramp3) v(qramp4) i(vfine) i(vcoarse) i(vreffine) i(vrefcoarse) i(vtapfine)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)

* decisions at 1 mv, sampled 1.5 ns after each clock edge
.meas tran fine_minus1 find v(qfine) at=3.55n
.meas tran fine_plus1 find v(qfine) at=7.55n
.meas tran fine_minus2 find v(qfine) at=11.55n
.meas tran fine_plus2 find v(qfine) at=15.55n
.meas tran tcq_fine_rise trig v(clk) val={vmid} rise=2 targ v(qfine) val={vmid} rise=1 td=6n
.meas tran tcq_fine_fall trig v(clk) val={vmid} rise=3 targ v(qfine) val={vmid} fall=1 td=10n
.meas tran tcq_fine_rise2 trig v(clk) val={vmid} rise=4 targ v(qfine) val={vmid} rise=1 td=14n

* large input
.meas tran tcq_coarse_fall trig v(clk) val={vmid} rise=2 targ v(qcoarse) val={vmid} fall=1 td=6n
.meas tran tcq_coarse_rise trig v(clk) val={vmid} rise=3 targ v(qcoarse) val={vmid} rise=1 td=10n

* ramp: q = 1 where the crossing came before the effective sampling instant
.meas tran ramp_after0 find v(qramp1) at=7.5n
.meas tran ramp_after100 find v(qramp2) at=7.5n
.meas tran ramp_after200 find v(qramp3) at=7.5n
.meas tran ramp_after300 find v(qramp4) at=7.5n

* charge and energy of one evaluation and its precharge, 6 to 10 ns, q toggling
.meas tran qref_eval integ i(vrefcoarse) from=6n to=7.9n
.meas tran qref_fine_eval integ i(vreffine) from=6n to=7.9n
.meas tran qref_100 integ i(vrefcoarse) from=6n to=6.15n
.meas tran qref_200 integ i(vrefcoarse) from=6n to=6.25n
.meas tran qref_300 integ i(vrefcoarse) from=6n to=6.35n
.meas tran qref_400 integ i(vrefcoarse) from=6n to=6.45n
.meas tran qref_cycle integ i(vrefcoarse) from=6n to=10n
.meas tran qtap_eval integ i(vtapfine) from=6n to=7.9n
.meas tran qvdd_cycle integ i(vcoarse) from=6n to=10n
.meas tran qvdd_fine_cycle integ i(vfine) from=6n to=10n
.meas tran ivdd_low avg i(vcoarse) from=21n to=22n
.meas tran ivdd_high avg i(vcoarse) from=7.5n to=7.95n

* edge shift of the starved tap
.meas tran ref_fall when v(tap0)={vmid} fall=1
.meas tran ref_rise when v(tap0)={vmid} rise=2
.meas tran tap_fall_20 when v(tap0)={0.8*vdd} fall=1
.meas tran tap_fall_80 when v(tap0)={0.2*vdd} fall=1
.meas tran fall1 when v(tap1)={vmid} fall=1
.meas tran fall2 when v(tap2)={vmid} fall=1
.meas tran fall3 when v(tap3)={vmid} fall=1
.meas tran fall4 when v(tap4)={vmid} fall=1
.meas tran fall5 when v(tap5)={vmid} fall=1
.meas tran fall6 when v(tap6)={vmid} fall=1
.meas tran fall7 when v(tap7)={vmid} fall=1
.meas tran rise1 when v(tap1)={vmid} rise=2
.meas tran rise2 when v(tap2)={vmid} rise=2
.meas tran rise3 when v(tap3)={vmid} rise=2
.meas tran rise4 when v(tap4)={vmid} rise=2
.meas tran rise5 when v(tap5)={vmid} rise=2
.meas tran rise6 when v(tap6)={vmid} rise=2
.meas tran rise7 when v(tap7)={vmid} rise=2

* figures
.meas tran tcq_fine_ps param='max(max(tcq_fine_rise, tcq_fine_fall), tcq_fine_rise2)*1e12'
.meas tran tcq_coarse_ps param='max(tcq_coarse_fall, tcq_coarse_rise)*1e12'
.meas tran fine_errors param='(fine_minus1 > vmid) + (fine_plus1 < vmid) + (fine_minus2 > vmid) + (fine_plus2 < vmid)'
.meas tran vref_charge_eval_fc param='qref_eval*1e15'
.meas tran vref_charge_fine_eval_fc param='qref_fine_eval*1e15'
.meas tran vref_charge_peak_fc param='max(max(abs(qref_100), abs(qref_200)), max(abs(qref_300), abs(qref_400)))*1e15'
.meas tran vref_charge_cycle_fc param='qref_cycle*1e15'
.meas tran tap_charge_eval_fc param='qtap_eval*1e15'
.meas tran energy_cycle_fj param='qvdd_cycle*vdd*1e15'
.meas tran energy_fine_cycle_fj param='qvdd_fine_cycle*vdd*1e15'
.meas tran static_low_na param='ivdd_low*1e9'
.meas tran static_high_na param='ivdd_high*1e9'
.meas tran tap_fall_2080_ps param='(tap_fall_80-tap_fall_20)*1e12'
.meas tran eval_shift_50_ps param='(fall1-ref_fall)*1e12'
.meas tran eval_shift_80_ps param='(fall2-ref_fall)*1e12'
.meas tran eval_shift_110_ps param='(fall3-ref_fall)*1e12'
.meas tran eval_shift_150_ps param='(fall4-ref_fall)*1e12'
.meas tran eval_shift_200_ps param='(fall5-ref_fall)*1e12'
.meas tran eval_shift_300_ps param='(fall6-ref_fall)*1e12'
.meas tran precharge_shift_50_ps param='(rise1-ref_rise)*1e12'
.meas tran precharge_shift_80_ps param='(rise2-ref_rise)*1e12'
.meas tran precharge_shift_110_ps param='(rise3-ref_rise)*1e12'
.meas tran precharge_shift_150_ps param='(rise4-ref_rise)*1e12'
.meas tran precharge_shift_200_ps param='(rise5-ref_rise)*1e12'
.meas tran precharge_shift_300_ps param='(rise6-ref_rise)*1e12'
.meas tran swap_fall_shift_ps param='(fall7-ref_fall)*1e12'
.meas tran swap_rise_shift_ps param='(rise7-ref_rise)*1e12'
.meas tran kick_max_ps param='max(max(max(abs(fall1-ref_fall), abs(fall2-ref_fall)), max(abs(fall3-ref_fall), abs(fall4-ref_fall))), max(max(abs(fall5-ref_fall), abs(fall6-ref_fall)), max(max(abs(rise1-ref_rise), abs(rise2-ref_rise)), max(max(abs(rise3-ref_rise), abs(rise4-ref_rise)), max(abs(rise5-ref_rise), abs(rise6-ref_rise))))))*1e12'
.end
