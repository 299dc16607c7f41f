hitdrv block bench
.include $ROOT/circuit/hitdrv.sp
.include $ROOT/circuit/hitreg.sp
.option method=gear reltol=1e-4

.param vmid={vdd/2}

* supplies
vsup vdd 0 pwl(0 0 1n {vdd})
vdriver vdd vdddriver 0
vbanks vdd vddbanks 0

* hit pin: two pulses of 2.5 ns with 150 ps edges through 50 ohm
vhit hits 0 pwl(0 0 2n 0 2.15n {vdd} 4.5n {vdd} 4.65n 0 7n 0 7.15n {vdd} 9.5n {vdd} 9.65n 0)
rhit hits hit 50

* taps and vref for the registers, half of the taps high
vtaplow taplows 0 {vmid-0.1}
rtaplow taplows taplow 50
vtaphigh taphighs 0 {vmid+0.1}
rtaphigh taphighs taphigh 50
vref vrefs 0 {vmid}
rref vrefs vref 50

xdriver vdddriver 0 hit hclk_r hclk_f hitdrv

* spine wires: 32 registers at 2.5 um pitch plus 40 um of routing, about 0.2 fF/um
xwirer hclk_r 0 cparasitic c=25f
xwiref hclk_f 0 cparasitic c=25f

* leading-edge bank
xregr0 vddbanks 0 hclk_r taphigh vref qr0 hitreg
xregr1 vddbanks 0 hclk_r taphigh vref qr1 hitreg
xregr2 vddbanks 0 hclk_r taphigh vref qr2 hitreg
xregr3 vddbanks 0 hclk_r taphigh vref qr3 hitreg
xregr4 vddbanks 0 hclk_r taphigh vref qr4 hitreg
xregr5 vddbanks 0 hclk_r taphigh vref qr5 hitreg
xregr6 vddbanks 0 hclk_r taphigh vref qr6 hitreg
xregr7 vddbanks 0 hclk_r taphigh vref qr7 hitreg
xregr8 vddbanks 0 hclk_r taphigh vref qr8 hitreg
xregr9 vddbanks 0 hclk_r taphigh vref qr9 hitreg
xregr10 vddbanks 0 hclk_r taphigh vref qr10 hitreg
xregr11 vddbanks 0 hclk_r taphigh vref qr11 hitreg
xregr12 vddbanks 0 hclk_r taphigh vref qr12 hitreg
xregr13 vddbanks 0 hclk_r taphigh vref qr13 hitreg
xregr14 vddbanks 0 hclk_r taphigh vref qr14 hitreg
xregr15 vddbanks 0 hclk_r taphigh vref qr15 hitreg
xregr16 vddbanks 0 hclk_r taplow vref qr16 hitreg
xregr17 vddbanks 0 hclk_r taplow vref qr17 hitreg
xregr18 vddbanks 0 hclk_r taplow vref qr18 hitreg
xregr19 vddbanks 0 hclk_r taplow vref qr19 hitreg
xregr20 vddbanks 0 hclk_r taplow vref qr20 hitreg
xregr21 vddbanks 0 hclk_r taplow vref qr21 hitreg
xregr22 vddbanks 0 hclk_r taplow vref qr22 hitreg
xregr23 vddbanks 0 hclk_r taplow vref qr23 hitreg
xregr24 vddbanks 0 hclk_r taplow vref qr24 hitreg
xregr25 vddbanks 0 hclk_r taplow vref qr25 hitreg
xregr26 vddbanks 0 hclk_r taplow vref qr26 hitreg
xregr27 vddbanks 0 hclk_r taplow vref qr27 hitreg
xregr28 vddbanks 0 hclk_r taplow vref qr28 hitreg
xregr29 vddbanks 0 hclk_r taplow vref qr29 hitreg
xregr30 vddbanks 0 hclk_r taplow vref qr30 hitreg
xregr31 vddbanks 0 hclk_r taplow vref qr31 hitreg
xloadr0 qr0 0 cparasitic c=10f
xloadr1 qr1 0 cparasitic c=10f
xloadr2 qr2 0 cparasitic c=10f
xloadr3 qr3 0 cparasitic c=10f
xloadr4 qr4 0 cparasitic c=10f
xloadr5 qr5 0 cparasitic c=10f
xloadr6 qr6 0 cparasitic c=10f
xloadr7 qr7 0 cparasitic c=10f
xloadr8 qr8 0 cparasitic c=10f
xloadr9 qr9 0 cparasitic c=10f
xloadr10 qr10 0 cparasitic c=10f
xloadr11 qr11 0 cparasitic c=10f
xloadr12 qr12 0 cparasitic c=10f
xloadr13 qr13 0 cparasitic c=10f
xloadr14 qr14 0 cparasitic c=10f
xloadr15 qr15 0 cparasitic c=10f
xloadr16 qr16 0 cparasitic c=10f
xloadr17 qr17 0 cparasitic c=10f
xloadr18 qr18 0 cparasitic c=10f
xloadr19 qr19 0 cparasitic c=10f
xloadr20 qr20 0 cparasitic c=10f
xloadr21 qr21 0 cparasitic c=10f
xloadr22 qr22 0 cparasitic c=10f
xloadr23 qr23 0 cparasitic c=10f
xloadr24 qr24 0 cparasitic c=10f
xloadr25 qr25 0 cparasitic c=10f
xloadr26 qr26 0 cparasitic c=10f
xloadr27 qr27 0 cparasitic c=10f
xloadr28 qr28 0 cparasitic c=10f
xloadr29 qr29 0 cparasitic c=10f
xloadr30 qr30 0 cparasitic c=10f
xloadr31 qr31 0 cparasitic c=10f

* trailing-edge bank
xregf0 vddbanks 0 hclk_f taphigh vref qf0 hitreg
xregf1 vddbanks 0 hclk_f taphigh vref qf1 hitreg
xregf2 vddbanks 0 hclk_f taphigh vref qf2 hitreg
xregf3 vddbanks 0 hclk_f taphigh vref qf3 hitreg
xregf4 vddbanks 0 hclk_f taphigh vref qf4 hitreg
xregf5 vddbanks 0 hclk_f taphigh vref qf5 hitreg
xregf6 vddbanks 0 hclk_f taphigh vref qf6 hitreg
xregf7 vddbanks 0 hclk_f taphigh vref qf7 hitreg
xregf8 vddbanks 0 hclk_f taphigh vref qf8 hitreg
xregf9 vddbanks 0 hclk_f taphigh vref qf9 hitreg
xregf10 vddbanks 0 hclk_f taphigh vref qf10 hitreg
xregf11 vddbanks 0 hclk_f taphigh vref qf11 hitreg
xregf12 vddbanks 0 hclk_f taphigh vref qf12 hitreg
xregf13 vddbanks 0 hclk_f taphigh vref qf13 hitreg
xregf14 vddbanks 0 hclk_f taphigh vref qf14 hitreg
xregf15 vddbanks 0 hclk_f taphigh vref qf15 hitreg
xregf16 vddbanks 0 hclk_f taplow vref qf16 hitreg
xregf17 vddbanks 0 hclk_f taplow vref qf17 hitreg
xregf18 vddbanks 0 hclk_f taplow vref qf18 hitreg
xregf19 vddbanks 0 hclk_f taplow vref qf19 hitreg
xregf20 vddbanks 0 hclk_f taplow vref qf20 hitreg
xregf21 vddbanks 0 hclk_f taplow vref qf21 hitreg
xregf22 vddbanks 0 hclk_f taplow vref qf22 hitreg
xregf23 vddbanks 0 hclk_f taplow vref qf23 hitreg
xregf24 vddbanks 0 hclk_f taplow vref qf24 hitreg
xregf25 vddbanks 0 hclk_f taplow vref qf25 hitreg
xregf26 vddbanks 0 hclk_f taplow vref qf26 hitreg
xregf27 vddbanks 0 hclk_f taplow vref qf27 hitreg
xregf28 vddbanks 0 hclk_f taplow vref qf28 hitreg
xregf29 vddbanks 0 hclk_f taplow vref qf29 hitreg
xregf30 vddbanks 0 hclk_f taplow vref qf30 hitreg
xregf31 vddbanks 0 hclk_f taplow vref qf31 hitreg
xloadf0 qf0 0 cparasitic c=10f
xloadf1 qf1 0 cparasitic c=10f
xloadf2 qf2 0 cparasitic c=10f
xloadf3 qf3 0 cparasitic c=10f
xloadf4 qf4 0 cparasitic c=10f
xloadf5 qf5 0 cparasitic c=10f
xloadf6 qf6 0 cparasitic c=10f
xloadf7 qf7 0 cparasitic c=10f
xloadf8 qf8 0 cparasitic c=10f
xloadf9 qf9 0 cparasitic c=10f
xloadf10 qf10 0 cparasitic c=10f
xloadf11 qf11 0 cparasitic c=10f
xloadf12 qf12 0 cparasitic c=10f
xloadf13 qf13 0 cparasitic c=10f
xloadf14 qf14 0 cparasitic c=10f
xloadf15 qf15 0 cparasitic c=10f
xloadf16 qf16 0 cparasitic c=10f
xloadf17 qf17 0 cparasitic c=10f
xloadf18 qf18 0 cparasitic c=10f
xloadf19 qf19 0 cparasitic c=10f
xloadf20 qf20 0 cparasitic c=10f
xloadf21 qf21 0 cparasitic c=10f
xloadf22 qf22 0 cparasitic c=10f
xloadf23 qf23 0 cparasitic c=10f
xloadf24 qf24 0 cparasitic c=10f
xloadf25 qf25 0 cparasitic c=10f
xloadf26 qf26 0 cparasitic c=10f
xloadf27 qf27 0 cparasitic c=10f
xloadf28 qf28 0 cparasitic c=10f
xloadf29 qf29 0 cparasitic c=10f
xloadf30 qf30 0 cparasitic c=10f
xloadf31 qf31 0 cparasitic c=10f

.tran 2p 11n
.save v(hit) v(hclk_r) v(hclk_f) i(vdriver) i(vbanks) v(qr0) v(qr31) v(qf0) v(qf31)

* delays from the pin, second hit (rising at 7.075 ns, falling at 9.575 ns)
.meas tran delay_r trig v(hit) val={vmid} rise=1 td=6.5n targ v(hclk_r) val={vmid} rise=1 td=6.5n
.meas tran delay_f trig v(hit) val={vmid} fall=1 td=9n targ v(hclk_f) val={vmid} rise=1 td=9n
.meas tran delay_r_off trig v(hit) val={vmid} fall=1 td=9n targ v(hclk_r) val={vmid} fall=1 td=9n
.meas tran delay_f_off trig v(hit) val={vmid} rise=1 td=6.5n targ v(hclk_f) val={vmid} fall=1 td=6.5n

* edges at the registers
.meas tran rise_r trig v(hclk_r) val={0.1*vdd} rise=1 td=6.5n targ v(hclk_r) val={0.9*vdd} rise=1 td=6.5n
.meas tran rise_f trig v(hclk_f) val={0.1*vdd} rise=1 td=9n targ v(hclk_f) val={0.9*vdd} rise=1 td=9n
.meas tran fall_r trig v(hclk_r) val={0.9*vdd} fall=1 td=9n targ v(hclk_r) val={0.1*vdd} fall=1 td=9n
.meas tran fall_f trig v(hclk_f) val={0.9*vdd} fall=1 td=6.5n targ v(hclk_f) val={0.1*vdd} fall=1 td=6.5n

* energy of the second hit, 6.5 to 11 ns
.meas tran qdriver integ i(vdriver) from=6.5n to=11n
.meas tran qbanks integ i(vbanks) from=6.5n to=11n
.meas tran idle_driver avg i(vdriver) from=6n to=6.9n

* snapshot check: taps 0 to 15 high, 16 to 31 low
.meas tran snap_r_high find v(qr0) at=9n
.meas tran snap_r_low find v(qr31) at=9n
.meas tran snap_f_high find v(qf0) at=11n
.meas tran snap_f_low find v(qf31) at=11n

* figures
.meas tran delay_r_ps param='delay_r*1e12'
.meas tran delay_f_ps param='delay_f*1e12'
.meas tran delay_mismatch_ps param='(delay_f-delay_r)*1e12'
.meas tran delay_off_mismatch_ps param='(delay_f_off-delay_r_off)*1e12'
.meas tran rise_r_ps param='rise_r*1e12'
.meas tran rise_f_ps param='rise_f*1e12'
.meas tran fall_r_ps param='fall_r*1e12'
.meas tran fall_f_ps param='fall_f*1e12'
.meas tran energy_driver_pj param='qdriver*vdd*1e12'
.meas tran energy_banks_pj param='qbanks*vdd*1e12'
.meas tran power_2mhz_uw param='(qdriver+qbanks)*vdd*2e6*1e6'
.meas tran idle_driver_na param='idle_driver*1e9'
.end
