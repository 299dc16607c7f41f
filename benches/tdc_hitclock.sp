Lector tdc bench, hit clock: hitdrv with both banks, pin to spine for each edge
.include header.spice
.include cells.spice
.include stimulus.spice
.option method=gear
.tran 1p 14n 0 20p

vsupply vdd 0 pwl(0 0 1n {vdd})
vhit_pin hit_src 0 pwl(0 0 4n 0 {4e-9+t_edge} {vdd} 9n {vdd} {9e-9+t_edge} 0)
rhit_pin hit_src hit 50
vvref vref 0 {vdd/2}
xhit vdd 0 hit hclk_r hclk_f hitdrv
vtap1 tap1 0 {vdd}
vtap2 tap2 0 {vdd}
vtap3 tap3 0 {vdd}
vtap4 tap4 0 {vdd}
vtap5 tap5 0 {vdd}
vtap6 tap6 0 {vdd}
vtap7 tap7 0 {vdd}
vtap8 tap8 0 {vdd}
vtap9 tap9 0 {vdd}
vtap10 tap10 0 {vdd}
vtap11 tap11 0 {vdd}
vtap12 tap12 0 {vdd}
vtap13 tap13 0 {vdd}
vtap14 tap14 0 {vdd}
vtap15 tap15 0 {vdd}
vtap16 tap16 0 {vdd}
vtap17 tap17 0 {0}
vtap18 tap18 0 {0}
vtap19 tap19 0 {0}
vtap20 tap20 0 {0}
vtap21 tap21 0 {0}
vtap22 tap22 0 {0}
vtap23 tap23 0 {0}
vtap24 tap24 0 {0}
vtap25 tap25 0 {0}
vtap26 tap26 0 {0}
vtap27 tap27 0 {0}
vtap28 tap28 0 {0}
vtap29 tap29 0 {0}
vtap30 tap30 0 {0}
vtap31 tap31 0 {0}
vtap32 tap32 0 {0}
xreg_r1 vdd 0 hclk_r tap1 vref snap_r0 hitreg
xreg_f1 vdd 0 hclk_f tap1 vref snap_f0 hitreg
xreg_r2 vdd 0 hclk_r tap2 vref snap_r1 hitreg
xreg_f2 vdd 0 hclk_f tap2 vref snap_f1 hitreg
xreg_r3 vdd 0 hclk_r tap3 vref snap_r2 hitreg
xreg_f3 vdd 0 hclk_f tap3 vref snap_f2 hitreg
xreg_r4 vdd 0 hclk_r tap4 vref snap_r3 hitreg
xreg_f4 vdd 0 hclk_f tap4 vref snap_f3 hitreg
xreg_r5 vdd 0 hclk_r tap5 vref snap_r4 hitreg
xreg_f5 vdd 0 hclk_f tap5 vref snap_f4 hitreg
xreg_r6 vdd 0 hclk_r tap6 vref snap_r5 hitreg
xreg_f6 vdd 0 hclk_f tap6 vref snap_f5 hitreg
xreg_r7 vdd 0 hclk_r tap7 vref snap_r6 hitreg
xreg_f7 vdd 0 hclk_f tap7 vref snap_f6 hitreg
xreg_r8 vdd 0 hclk_r tap8 vref snap_r7 hitreg
xreg_f8 vdd 0 hclk_f tap8 vref snap_f7 hitreg
xreg_r9 vdd 0 hclk_r tap9 vref snap_r8 hitreg
xreg_f9 vdd 0 hclk_f tap9 vref snap_f8 hitreg
xreg_r10 vdd 0 hclk_r tap10 vref snap_r9 hitreg
xreg_f10 vdd 0 hclk_f tap10 vref snap_f9 hitreg
xreg_r11 vdd 0 hclk_r tap11 vref snap_r10 hitreg
xreg_f11 vdd 0 hclk_f tap11 vref snap_f10 hitreg
xreg_r12 vdd 0 hclk_r tap12 vref snap_r11 hitreg
xreg_f12 vdd 0 hclk_f tap12 vref snap_f11 hitreg
xreg_r13 vdd 0 hclk_r tap13 vref snap_r12 hitreg
xreg_f13 vdd 0 hclk_f tap13 vref snap_f12 hitreg
xreg_r14 vdd 0 hclk_r tap14 vref snap_r13 hitreg
xreg_f14 vdd 0 hclk_f tap14 vref snap_f13 hitreg
xreg_r15 vdd 0 hclk_r tap15 vref snap_r14 hitreg
xreg_f15 vdd 0 hclk_f tap15 vref snap_f14 hitreg
xreg_r16 vdd 0 hclk_r tap16 vref snap_r15 hitreg
xreg_f16 vdd 0 hclk_f tap16 vref snap_f15 hitreg
xreg_r17 vdd 0 hclk_r tap17 vref snap_r16 hitreg
xreg_f17 vdd 0 hclk_f tap17 vref snap_f16 hitreg
xreg_r18 vdd 0 hclk_r tap18 vref snap_r17 hitreg
xreg_f18 vdd 0 hclk_f tap18 vref snap_f17 hitreg
xreg_r19 vdd 0 hclk_r tap19 vref snap_r18 hitreg
xreg_f19 vdd 0 hclk_f tap19 vref snap_f18 hitreg
xreg_r20 vdd 0 hclk_r tap20 vref snap_r19 hitreg
xreg_f20 vdd 0 hclk_f tap20 vref snap_f19 hitreg
xreg_r21 vdd 0 hclk_r tap21 vref snap_r20 hitreg
xreg_f21 vdd 0 hclk_f tap21 vref snap_f20 hitreg
xreg_r22 vdd 0 hclk_r tap22 vref snap_r21 hitreg
xreg_f22 vdd 0 hclk_f tap22 vref snap_f21 hitreg
xreg_r23 vdd 0 hclk_r tap23 vref snap_r22 hitreg
xreg_f23 vdd 0 hclk_f tap23 vref snap_f22 hitreg
xreg_r24 vdd 0 hclk_r tap24 vref snap_r23 hitreg
xreg_f24 vdd 0 hclk_f tap24 vref snap_f23 hitreg
xreg_r25 vdd 0 hclk_r tap25 vref snap_r24 hitreg
xreg_f25 vdd 0 hclk_f tap25 vref snap_f24 hitreg
xreg_r26 vdd 0 hclk_r tap26 vref snap_r25 hitreg
xreg_f26 vdd 0 hclk_f tap26 vref snap_f25 hitreg
xreg_r27 vdd 0 hclk_r tap27 vref snap_r26 hitreg
xreg_f27 vdd 0 hclk_f tap27 vref snap_f26 hitreg
xreg_r28 vdd 0 hclk_r tap28 vref snap_r27 hitreg
xreg_f28 vdd 0 hclk_f tap28 vref snap_f27 hitreg
xreg_r29 vdd 0 hclk_r tap29 vref snap_r28 hitreg
xreg_f29 vdd 0 hclk_f tap29 vref snap_f28 hitreg
xreg_r30 vdd 0 hclk_r tap30 vref snap_r29 hitreg
xreg_f30 vdd 0 hclk_f tap30 vref snap_f29 hitreg
xreg_r31 vdd 0 hclk_r tap31 vref snap_r30 hitreg
xreg_f31 vdd 0 hclk_f tap31 vref snap_f30 hitreg
xreg_r32 vdd 0 hclk_r tap32 vref snap_r31 hitreg
xreg_f32 vdd 0 hclk_f tap32 vref snap_f31 hitreg

.meas tran hit_rise trig v(hit) val={vdd/2} rise=1 td=2n targ v(hclk_r) val={vdd/2} rise=1 td=2n
.meas tran hit_fall trig v(hit) val={vdd/2} fall=1 td=6n targ v(hclk_f) val={vdd/2} rise=1 td=6n
.end
