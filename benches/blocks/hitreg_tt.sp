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

* aperture: ramps of 3 mv/ps crossing vref from 100 ps before to 215 ps after the clock edge in 5 ps steps,
* each register crossing at all four edges, with a clock and a vref source of their own
vclkaperture clkapertures 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n 4)
rclkaperture clkapertures clkaperture 50
vrefaperturesrc vrefapertures 0 {vmid}
rrefaperture vrefapertures vrefaperture 50
vaperture1 aperture1s 0 pwl(0 {vmid-coarse} 1850p {vmid-coarse} 2050p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5930p {vmid-coarse} 6130p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10010p {vmid-coarse} 10210p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14090p {vmid-coarse} 14290p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture1 aperture1s aperture1 50
xaperture1 vdd 0 clkaperture aperture1 vrefaperture qaperture1 hitreg
xbufaperture1 xaperture1 qaperture1 vdd 0 sg13g2_buf_1
xwireaperture1 qaperture1 0 cparasitic c=10f
vaperture2 aperture2s 0 pwl(0 {vmid-coarse} 1855p {vmid-coarse} 2055p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5935p {vmid-coarse} 6135p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10015p {vmid-coarse} 10215p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14095p {vmid-coarse} 14295p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture2 aperture2s aperture2 50
xaperture2 vdd 0 clkaperture aperture2 vrefaperture qaperture2 hitreg
xbufaperture2 xaperture2 qaperture2 vdd 0 sg13g2_buf_1
xwireaperture2 qaperture2 0 cparasitic c=10f
vaperture3 aperture3s 0 pwl(0 {vmid-coarse} 1860p {vmid-coarse} 2060p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5940p {vmid-coarse} 6140p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10020p {vmid-coarse} 10220p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14100p {vmid-coarse} 14300p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture3 aperture3s aperture3 50
xaperture3 vdd 0 clkaperture aperture3 vrefaperture qaperture3 hitreg
xbufaperture3 xaperture3 qaperture3 vdd 0 sg13g2_buf_1
xwireaperture3 qaperture3 0 cparasitic c=10f
vaperture4 aperture4s 0 pwl(0 {vmid-coarse} 1865p {vmid-coarse} 2065p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5945p {vmid-coarse} 6145p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10025p {vmid-coarse} 10225p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14105p {vmid-coarse} 14305p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture4 aperture4s aperture4 50
xaperture4 vdd 0 clkaperture aperture4 vrefaperture qaperture4 hitreg
xbufaperture4 xaperture4 qaperture4 vdd 0 sg13g2_buf_1
xwireaperture4 qaperture4 0 cparasitic c=10f
vaperture5 aperture5s 0 pwl(0 {vmid-coarse} 1870p {vmid-coarse} 2070p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5950p {vmid-coarse} 6150p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10030p {vmid-coarse} 10230p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14110p {vmid-coarse} 14310p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture5 aperture5s aperture5 50
xaperture5 vdd 0 clkaperture aperture5 vrefaperture qaperture5 hitreg
xbufaperture5 xaperture5 qaperture5 vdd 0 sg13g2_buf_1
xwireaperture5 qaperture5 0 cparasitic c=10f
vaperture6 aperture6s 0 pwl(0 {vmid-coarse} 1875p {vmid-coarse} 2075p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5955p {vmid-coarse} 6155p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10035p {vmid-coarse} 10235p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14115p {vmid-coarse} 14315p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture6 aperture6s aperture6 50
xaperture6 vdd 0 clkaperture aperture6 vrefaperture qaperture6 hitreg
xbufaperture6 xaperture6 qaperture6 vdd 0 sg13g2_buf_1
xwireaperture6 qaperture6 0 cparasitic c=10f
vaperture7 aperture7s 0 pwl(0 {vmid-coarse} 1880p {vmid-coarse} 2080p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5960p {vmid-coarse} 6160p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10040p {vmid-coarse} 10240p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14120p {vmid-coarse} 14320p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture7 aperture7s aperture7 50
xaperture7 vdd 0 clkaperture aperture7 vrefaperture qaperture7 hitreg
xbufaperture7 xaperture7 qaperture7 vdd 0 sg13g2_buf_1
xwireaperture7 qaperture7 0 cparasitic c=10f
vaperture8 aperture8s 0 pwl(0 {vmid-coarse} 1885p {vmid-coarse} 2085p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5965p {vmid-coarse} 6165p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10045p {vmid-coarse} 10245p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14125p {vmid-coarse} 14325p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture8 aperture8s aperture8 50
xaperture8 vdd 0 clkaperture aperture8 vrefaperture qaperture8 hitreg
xbufaperture8 xaperture8 qaperture8 vdd 0 sg13g2_buf_1
xwireaperture8 qaperture8 0 cparasitic c=10f
vaperture9 aperture9s 0 pwl(0 {vmid-coarse} 1890p {vmid-coarse} 2090p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5970p {vmid-coarse} 6170p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10050p {vmid-coarse} 10250p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14130p {vmid-coarse} 14330p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture9 aperture9s aperture9 50
xaperture9 vdd 0 clkaperture aperture9 vrefaperture qaperture9 hitreg
xbufaperture9 xaperture9 qaperture9 vdd 0 sg13g2_buf_1
xwireaperture9 qaperture9 0 cparasitic c=10f
vaperture10 aperture10s 0 pwl(0 {vmid-coarse} 1895p {vmid-coarse} 2095p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5975p {vmid-coarse} 6175p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10055p {vmid-coarse} 10255p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14135p {vmid-coarse} 14335p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture10 aperture10s aperture10 50
xaperture10 vdd 0 clkaperture aperture10 vrefaperture qaperture10 hitreg
xbufaperture10 xaperture10 qaperture10 vdd 0 sg13g2_buf_1
xwireaperture10 qaperture10 0 cparasitic c=10f
vaperture11 aperture11s 0 pwl(0 {vmid-coarse} 1900p {vmid-coarse} 2100p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5980p {vmid-coarse} 6180p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10060p {vmid-coarse} 10260p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14140p {vmid-coarse} 14340p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture11 aperture11s aperture11 50
xaperture11 vdd 0 clkaperture aperture11 vrefaperture qaperture11 hitreg
xbufaperture11 xaperture11 qaperture11 vdd 0 sg13g2_buf_1
xwireaperture11 qaperture11 0 cparasitic c=10f
vaperture12 aperture12s 0 pwl(0 {vmid-coarse} 1905p {vmid-coarse} 2105p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5985p {vmid-coarse} 6185p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10065p {vmid-coarse} 10265p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14145p {vmid-coarse} 14345p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture12 aperture12s aperture12 50
xaperture12 vdd 0 clkaperture aperture12 vrefaperture qaperture12 hitreg
xbufaperture12 xaperture12 qaperture12 vdd 0 sg13g2_buf_1
xwireaperture12 qaperture12 0 cparasitic c=10f
vaperture13 aperture13s 0 pwl(0 {vmid-coarse} 1910p {vmid-coarse} 2110p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5990p {vmid-coarse} 6190p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10070p {vmid-coarse} 10270p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14150p {vmid-coarse} 14350p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture13 aperture13s aperture13 50
xaperture13 vdd 0 clkaperture aperture13 vrefaperture qaperture13 hitreg
xbufaperture13 xaperture13 qaperture13 vdd 0 sg13g2_buf_1
xwireaperture13 qaperture13 0 cparasitic c=10f
vaperture14 aperture14s 0 pwl(0 {vmid-coarse} 1915p {vmid-coarse} 2115p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 5995p {vmid-coarse} 6195p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10075p {vmid-coarse} 10275p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14155p {vmid-coarse} 14355p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture14 aperture14s aperture14 50
xaperture14 vdd 0 clkaperture aperture14 vrefaperture qaperture14 hitreg
xbufaperture14 xaperture14 qaperture14 vdd 0 sg13g2_buf_1
xwireaperture14 qaperture14 0 cparasitic c=10f
vaperture15 aperture15s 0 pwl(0 {vmid-coarse} 1920p {vmid-coarse} 2120p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 6000p {vmid-coarse} 6200p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10080p {vmid-coarse} 10280p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14160p {vmid-coarse} 14360p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture15 aperture15s aperture15 50
xaperture15 vdd 0 clkaperture aperture15 vrefaperture qaperture15 hitreg
xbufaperture15 xaperture15 qaperture15 vdd 0 sg13g2_buf_1
xwireaperture15 qaperture15 0 cparasitic c=10f
vaperture16 aperture16s 0 pwl(0 {vmid-coarse} 1925p {vmid-coarse} 2125p {vmid+coarse} 4550p {vmid+coarse} 4650p {vmid-coarse} 6005p {vmid-coarse} 6205p {vmid+coarse} 8550p {vmid+coarse} 8650p {vmid-coarse} 10085p {vmid-coarse} 10285p {vmid+coarse} 12550p {vmid+coarse} 12650p {vmid-coarse} 14165p {vmid-coarse} 14365p {vmid+coarse} 16550p {vmid+coarse} 16650p {vmid-coarse})
raperture16 aperture16s aperture16 50
xaperture16 vdd 0 clkaperture aperture16 vrefaperture qaperture16 hitreg
xbufaperture16 xaperture16 qaperture16 vdd 0 sg13g2_buf_1
xwireaperture16 qaperture16 0 cparasitic c=10f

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

* input load: a 100 mV step on the tap while the clock is high and the decision held, and back while it is low
vclkloadsrc clkloads 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n 4)
rclkload clkloads clkload 50
vrefloadsrc vrefloads 0 {vmid}
rrefload vrefloads vrefload 50
vloadsrc loads 0 pwl(0 {vmid-0.05} 3n {vmid-0.05} 3.05n {vmid+0.05} 5n {vmid+0.05} 5.05n {vmid-0.05})
rload loads loadm 50
vloadtap loadm loadin 0
xload vdd 0 clkload loadin vrefload qload hitreg
xbufload xload qload vdd 0 sg13g2_buf_1
xwireload qload 0 cparasitic c=10f

* The step limit keeps the run from stopping with a timestep too small at the last clock fall (16 ns).
.tran 2p 22n 0 20p
.save v(clk) v(qfine) v(qcoarse) i(vfine) i(vcoarse) i(vreffine) i(vrefcoarse) i(vtapfine)
.save v(clkaperture) v(qaperture1) v(qaperture2) v(qaperture3) v(qaperture4) v(qaperture5) v(qaperture6) v(qaperture7) v(qaperture8) v(qaperture9) v(qaperture10) v(qaperture11) v(qaperture12) v(qaperture13) v(qaperture14) v(qaperture15) v(qaperture16)
.save v(xcoarse.outin) v(xcoarse.outref)
.save i(vloadtap)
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
.meas tran reset_outref trig v(clk) val={vmid} fall=2 targ v(xcoarse.outref) val={0.9*vdd} rise=1 td=8n
.meas tran reset_outin trig v(clk) val={vmid} fall=3 targ v(xcoarse.outin) val={0.9*vdd} rise=1 td=12n
.meas tran tcq_coarse_fall trig v(clk) val={vmid} rise=2 targ v(qcoarse) val={vmid} fall=1 td=6n
.meas tran tcq_coarse_rise trig v(clk) val={vmid} rise=3 targ v(qcoarse) val={vmid} rise=1 td=10n

* aperture: q = 1 where the ramp crossed before the effective sampling instant
.meas tran aperture_d1 find v(qaperture1) at=5.55n
.meas tran aperture_d2 find v(qaperture2) at=5.55n
.meas tran aperture_d3 find v(qaperture3) at=5.55n
.meas tran aperture_d4 find v(qaperture4) at=5.55n
.meas tran aperture_d5 find v(qaperture5) at=5.55n
.meas tran aperture_d6 find v(qaperture6) at=5.55n
.meas tran aperture_d7 find v(qaperture7) at=5.55n
.meas tran aperture_d8 find v(qaperture8) at=5.55n
.meas tran aperture_d9 find v(qaperture9) at=5.55n
.meas tran aperture_d10 find v(qaperture10) at=5.55n
.meas tran aperture_d11 find v(qaperture11) at=5.55n
.meas tran aperture_d12 find v(qaperture12) at=5.55n
.meas tran aperture_d13 find v(qaperture13) at=5.55n
.meas tran aperture_d14 find v(qaperture14) at=5.55n
.meas tran aperture_d15 find v(qaperture15) at=5.55n
.meas tran aperture_d16 find v(qaperture16) at=5.55n
.meas tran aperture_d17 find v(qaperture1) at=9.55n
.meas tran aperture_d18 find v(qaperture2) at=9.55n
.meas tran aperture_d19 find v(qaperture3) at=9.55n
.meas tran aperture_d20 find v(qaperture4) at=9.55n
.meas tran aperture_d21 find v(qaperture5) at=9.55n
.meas tran aperture_d22 find v(qaperture6) at=9.55n
.meas tran aperture_d23 find v(qaperture7) at=9.55n
.meas tran aperture_d24 find v(qaperture8) at=9.55n
.meas tran aperture_d25 find v(qaperture9) at=9.55n
.meas tran aperture_d26 find v(qaperture10) at=9.55n
.meas tran aperture_d27 find v(qaperture11) at=9.55n
.meas tran aperture_d28 find v(qaperture12) at=9.55n
.meas tran aperture_d29 find v(qaperture13) at=9.55n
.meas tran aperture_d30 find v(qaperture14) at=9.55n
.meas tran aperture_d31 find v(qaperture15) at=9.55n
.meas tran aperture_d32 find v(qaperture16) at=9.55n
.meas tran aperture_d33 find v(qaperture1) at=13.55n
.meas tran aperture_d34 find v(qaperture2) at=13.55n
.meas tran aperture_d35 find v(qaperture3) at=13.55n
.meas tran aperture_d36 find v(qaperture4) at=13.55n
.meas tran aperture_d37 find v(qaperture5) at=13.55n
.meas tran aperture_d38 find v(qaperture6) at=13.55n
.meas tran aperture_d39 find v(qaperture7) at=13.55n
.meas tran aperture_d40 find v(qaperture8) at=13.55n
.meas tran aperture_d41 find v(qaperture9) at=13.55n
.meas tran aperture_d42 find v(qaperture10) at=13.55n
.meas tran aperture_d43 find v(qaperture11) at=13.55n
.meas tran aperture_d44 find v(qaperture12) at=13.55n
.meas tran aperture_d45 find v(qaperture13) at=13.55n
.meas tran aperture_d46 find v(qaperture14) at=13.55n
.meas tran aperture_d47 find v(qaperture15) at=13.55n
.meas tran aperture_d48 find v(qaperture16) at=13.55n
.meas tran aperture_d49 find v(qaperture1) at=17.55n
.meas tran aperture_d50 find v(qaperture2) at=17.55n
.meas tran aperture_d51 find v(qaperture3) at=17.55n
.meas tran aperture_d52 find v(qaperture4) at=17.55n
.meas tran aperture_d53 find v(qaperture5) at=17.55n
.meas tran aperture_d54 find v(qaperture6) at=17.55n
.meas tran aperture_d55 find v(qaperture7) at=17.55n
.meas tran aperture_d56 find v(qaperture8) at=17.55n
.meas tran aperture_d57 find v(qaperture9) at=17.55n
.meas tran aperture_d58 find v(qaperture10) at=17.55n
.meas tran aperture_d59 find v(qaperture11) at=17.55n
.meas tran aperture_d60 find v(qaperture12) at=17.55n
.meas tran aperture_d61 find v(qaperture13) at=17.55n
.meas tran aperture_d62 find v(qaperture14) at=17.55n
.meas tran aperture_d63 find v(qaperture15) at=17.55n
.meas tran aperture_d64 find v(qaperture16) at=17.55n
.meas tran clk_edge2 when v(clkaperture)={vmid} rise=2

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

* charge into the tap over each load step
.meas tran qload_high integ i(vloadtap) from=2.9n to=3.6n
.meas tran qload_low integ i(vloadtap) from=4.9n to=5.6n

* figures
.meas tran aperture_ones1 param='(aperture_d1 > vmid) + (aperture_d2 > vmid) + (aperture_d3 > vmid) + (aperture_d4 > vmid) + (aperture_d5 > vmid) + (aperture_d6 > vmid) + (aperture_d7 > vmid) + (aperture_d8 > vmid) + (aperture_d9 > vmid) + (aperture_d10 > vmid) + (aperture_d11 > vmid) + (aperture_d12 > vmid) + (aperture_d13 > vmid) + (aperture_d14 > vmid) + (aperture_d15 > vmid) + (aperture_d16 > vmid)'
.meas tran aperture_ones2 param='(aperture_d17 > vmid) + (aperture_d18 > vmid) + (aperture_d19 > vmid) + (aperture_d20 > vmid) + (aperture_d21 > vmid) + (aperture_d22 > vmid) + (aperture_d23 > vmid) + (aperture_d24 > vmid) + (aperture_d25 > vmid) + (aperture_d26 > vmid) + (aperture_d27 > vmid) + (aperture_d28 > vmid) + (aperture_d29 > vmid) + (aperture_d30 > vmid) + (aperture_d31 > vmid) + (aperture_d32 > vmid)'
.meas tran aperture_ones3 param='(aperture_d33 > vmid) + (aperture_d34 > vmid) + (aperture_d35 > vmid) + (aperture_d36 > vmid) + (aperture_d37 > vmid) + (aperture_d38 > vmid) + (aperture_d39 > vmid) + (aperture_d40 > vmid) + (aperture_d41 > vmid) + (aperture_d42 > vmid) + (aperture_d43 > vmid) + (aperture_d44 > vmid) + (aperture_d45 > vmid) + (aperture_d46 > vmid) + (aperture_d47 > vmid) + (aperture_d48 > vmid)'
.meas tran aperture_ones4 param='(aperture_d49 > vmid) + (aperture_d50 > vmid) + (aperture_d51 > vmid) + (aperture_d52 > vmid) + (aperture_d53 > vmid) + (aperture_d54 > vmid) + (aperture_d55 > vmid) + (aperture_d56 > vmid) + (aperture_d57 > vmid) + (aperture_d58 > vmid) + (aperture_d59 > vmid) + (aperture_d60 > vmid) + (aperture_d61 > vmid) + (aperture_d62 > vmid) + (aperture_d63 > vmid) + (aperture_d64 > vmid)'
.meas tran aperture_flips1 param='abs((aperture_d1 > vmid) - (aperture_d2 > vmid)) + abs((aperture_d2 > vmid) - (aperture_d3 > vmid)) + abs((aperture_d3 > vmid) - (aperture_d4 > vmid)) + abs((aperture_d4 > vmid) - (aperture_d5 > vmid)) + abs((aperture_d5 > vmid) - (aperture_d6 > vmid)) + abs((aperture_d6 > vmid) - (aperture_d7 > vmid)) + abs((aperture_d7 > vmid) - (aperture_d8 > vmid)) + abs((aperture_d8 > vmid) - (aperture_d9 > vmid)) + abs((aperture_d9 > vmid) - (aperture_d10 > vmid)) + abs((aperture_d10 > vmid) - (aperture_d11 > vmid)) + abs((aperture_d11 > vmid) - (aperture_d12 > vmid)) + abs((aperture_d12 > vmid) - (aperture_d13 > vmid)) + abs((aperture_d13 > vmid) - (aperture_d14 > vmid)) + abs((aperture_d14 > vmid) - (aperture_d15 > vmid)) + abs((aperture_d15 > vmid) - (aperture_d16 > vmid)) + abs((aperture_d16 > vmid) - (aperture_d17 > vmid))'
.meas tran aperture_flips2 param='abs((aperture_d17 > vmid) - (aperture_d18 > vmid)) + abs((aperture_d18 > vmid) - (aperture_d19 > vmid)) + abs((aperture_d19 > vmid) - (aperture_d20 > vmid)) + abs((aperture_d20 > vmid) - (aperture_d21 > vmid)) + abs((aperture_d21 > vmid) - (aperture_d22 > vmid)) + abs((aperture_d22 > vmid) - (aperture_d23 > vmid)) + abs((aperture_d23 > vmid) - (aperture_d24 > vmid)) + abs((aperture_d24 > vmid) - (aperture_d25 > vmid)) + abs((aperture_d25 > vmid) - (aperture_d26 > vmid)) + abs((aperture_d26 > vmid) - (aperture_d27 > vmid)) + abs((aperture_d27 > vmid) - (aperture_d28 > vmid)) + abs((aperture_d28 > vmid) - (aperture_d29 > vmid)) + abs((aperture_d29 > vmid) - (aperture_d30 > vmid)) + abs((aperture_d30 > vmid) - (aperture_d31 > vmid)) + abs((aperture_d31 > vmid) - (aperture_d32 > vmid)) + abs((aperture_d32 > vmid) - (aperture_d33 > vmid))'
.meas tran aperture_flips3 param='abs((aperture_d33 > vmid) - (aperture_d34 > vmid)) + abs((aperture_d34 > vmid) - (aperture_d35 > vmid)) + abs((aperture_d35 > vmid) - (aperture_d36 > vmid)) + abs((aperture_d36 > vmid) - (aperture_d37 > vmid)) + abs((aperture_d37 > vmid) - (aperture_d38 > vmid)) + abs((aperture_d38 > vmid) - (aperture_d39 > vmid)) + abs((aperture_d39 > vmid) - (aperture_d40 > vmid)) + abs((aperture_d40 > vmid) - (aperture_d41 > vmid)) + abs((aperture_d41 > vmid) - (aperture_d42 > vmid)) + abs((aperture_d42 > vmid) - (aperture_d43 > vmid)) + abs((aperture_d43 > vmid) - (aperture_d44 > vmid)) + abs((aperture_d44 > vmid) - (aperture_d45 > vmid)) + abs((aperture_d45 > vmid) - (aperture_d46 > vmid)) + abs((aperture_d46 > vmid) - (aperture_d47 > vmid)) + abs((aperture_d47 > vmid) - (aperture_d48 > vmid)) + abs((aperture_d48 > vmid) - (aperture_d49 > vmid))'
.meas tran aperture_flips4 param='abs((aperture_d49 > vmid) - (aperture_d50 > vmid)) + abs((aperture_d50 > vmid) - (aperture_d51 > vmid)) + abs((aperture_d51 > vmid) - (aperture_d52 > vmid)) + abs((aperture_d52 > vmid) - (aperture_d53 > vmid)) + abs((aperture_d53 > vmid) - (aperture_d54 > vmid)) + abs((aperture_d54 > vmid) - (aperture_d55 > vmid)) + abs((aperture_d55 > vmid) - (aperture_d56 > vmid)) + abs((aperture_d56 > vmid) - (aperture_d57 > vmid)) + abs((aperture_d57 > vmid) - (aperture_d58 > vmid)) + abs((aperture_d58 > vmid) - (aperture_d59 > vmid)) + abs((aperture_d59 > vmid) - (aperture_d60 > vmid)) + abs((aperture_d60 > vmid) - (aperture_d61 > vmid)) + abs((aperture_d61 > vmid) - (aperture_d62 > vmid)) + abs((aperture_d62 > vmid) - (aperture_d63 > vmid)) + abs((aperture_d63 > vmid) - (aperture_d64 > vmid))'
* The instant is the middle of the 5 ps step at which q changes, taken from the mid-rail crossing of clkaperture.
* aperture_flips is 1 when q changes exactly once along the 64 crossings.
.meas tran aperture_ps param='5*(aperture_ones1 + aperture_ones2 + aperture_ones3 + aperture_ones4) - 102.5 - (clk_edge2 - 6.05e-9)*1e12'
.meas tran aperture_flips param='aperture_flips1 + aperture_flips2 + aperture_flips3 + aperture_flips4'
.meas tran tcq_fine_ps param='max(max(tcq_fine_rise, tcq_fine_fall), tcq_fine_rise2)*1e12'
.meas tran tcq_coarse_ps param='max(tcq_coarse_fall, tcq_coarse_rise)*1e12'
.meas tran reset_ps param='max(reset_outref, reset_outin)*1e12'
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
.meas tran load_high_ff param='abs(qload_high)/0.1*1e15'
.meas tran load_low_ff param='abs(qload_low)/0.1*1e15'
.meas tran kick_max_ps param='max(max(max(abs(fall1-ref_fall), abs(fall2-ref_fall)), max(abs(fall3-ref_fall), abs(fall4-ref_fall))), max(max(abs(fall5-ref_fall), abs(fall6-ref_fall)), max(max(abs(rise1-ref_rise), abs(rise2-ref_rise)), max(max(abs(rise3-ref_rise), abs(rise4-ref_rise)), max(abs(rise5-ref_rise), abs(rise6-ref_rise))))))*1e12'
.end
