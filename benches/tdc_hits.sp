Lector tdc bench, conversion phase: the whole macro from the locked control and code, twenty hits, en falling
.include header.spice
.include cells.spice
.include lector.spice
.include stimulus.spice
* stimulus.spice also holds the search_logic model, which carries the locked code
.option method=gear rshunt=1e10 itl1=1000 noopiter
* rshunt gives the bank's floating load nodes a path and noopiter goes straight to gmin stepping, without which
* the operating point at full supply fails at slow_cold
.ic v(xdut.xcore.vctrl)={vctrl_start} v(xdut.vref)={vref_start}
* The run continues the lock phase, so it starts from an operating point at full supply with vctrl and vref held at
* the lock phase's values. From a supply ramp, the pump's steering gates would drain vctrl while the supply is low.

* pins; the reference, hit and en waveforms come from stimulus.spice
vsupply vdd 0 {vdd}
rref_pin ref_src ref 50
rhit_pin hit_src hit 50
ren_pin en_src en 50
xdut vdd 0 ref hit en lock snap_r0 snap_r1 snap_r2 snap_r3 snap_r4 snap_r5 snap_r6 snap_r7 snap_r8 snap_r9 snap_r10 snap_r11 snap_r12 snap_r13 snap_r14 snap_r15 snap_r16 snap_r17 snap_r18 snap_r19 snap_r20 snap_r21 snap_r22 snap_r23 snap_r24 snap_r25 snap_r26 snap_r27 snap_r28 snap_r29 snap_r30 snap_r31 snap_f0 snap_f1 snap_f2 snap_f3 snap_f4 snap_f5 snap_f6 snap_f7 snap_f8 snap_f9 snap_f10 snap_f11 snap_f12 snap_f13 snap_f14 snap_f15 snap_f16 snap_f17 snap_f18 snap_f19 snap_f20 snap_f21 snap_f22 snap_f23 snap_f24 snap_f25 snap_f26 snap_f27 snap_f28 snap_f29 snap_f30 snap_f31 lector
xlock_load lock_in lock vdd 0 sg13g2_buf_1
xlock_wire lock 0 cparasitic c=10f

* every snapshot pin drives a kit buffer over a wire
.subckt snap_load pin vdd
xbuffer out pin vdd 0 sg13g2_buf_1
xwire pin 0 cparasitic c=10f
.ends
xsnap_load_r0 snap_r0 vdd snap_load
xsnap_load_f0 snap_f0 vdd snap_load
xsnap_load_r1 snap_r1 vdd snap_load
xsnap_load_f1 snap_f1 vdd snap_load
xsnap_load_r2 snap_r2 vdd snap_load
xsnap_load_f2 snap_f2 vdd snap_load
xsnap_load_r3 snap_r3 vdd snap_load
xsnap_load_f3 snap_f3 vdd snap_load
xsnap_load_r4 snap_r4 vdd snap_load
xsnap_load_f4 snap_f4 vdd snap_load
xsnap_load_r5 snap_r5 vdd snap_load
xsnap_load_f5 snap_f5 vdd snap_load
xsnap_load_r6 snap_r6 vdd snap_load
xsnap_load_f6 snap_f6 vdd snap_load
xsnap_load_r7 snap_r7 vdd snap_load
xsnap_load_f7 snap_f7 vdd snap_load
xsnap_load_r8 snap_r8 vdd snap_load
xsnap_load_f8 snap_f8 vdd snap_load
xsnap_load_r9 snap_r9 vdd snap_load
xsnap_load_f9 snap_f9 vdd snap_load
xsnap_load_r10 snap_r10 vdd snap_load
xsnap_load_f10 snap_f10 vdd snap_load
xsnap_load_r11 snap_r11 vdd snap_load
xsnap_load_f11 snap_f11 vdd snap_load
xsnap_load_r12 snap_r12 vdd snap_load
xsnap_load_f12 snap_f12 vdd snap_load
xsnap_load_r13 snap_r13 vdd snap_load
xsnap_load_f13 snap_f13 vdd snap_load
xsnap_load_r14 snap_r14 vdd snap_load
xsnap_load_f14 snap_f14 vdd snap_load
xsnap_load_r15 snap_r15 vdd snap_load
xsnap_load_f15 snap_f15 vdd snap_load
xsnap_load_r16 snap_r16 vdd snap_load
xsnap_load_f16 snap_f16 vdd snap_load
xsnap_load_r17 snap_r17 vdd snap_load
xsnap_load_f17 snap_f17 vdd snap_load
xsnap_load_r18 snap_r18 vdd snap_load
xsnap_load_f18 snap_f18 vdd snap_load
xsnap_load_r19 snap_r19 vdd snap_load
xsnap_load_f19 snap_f19 vdd snap_load
xsnap_load_r20 snap_r20 vdd snap_load
xsnap_load_f20 snap_f20 vdd snap_load
xsnap_load_r21 snap_r21 vdd snap_load
xsnap_load_f21 snap_f21 vdd snap_load
xsnap_load_r22 snap_r22 vdd snap_load
xsnap_load_f22 snap_f22 vdd snap_load
xsnap_load_r23 snap_r23 vdd snap_load
xsnap_load_f23 snap_f23 vdd snap_load
xsnap_load_r24 snap_r24 vdd snap_load
xsnap_load_f24 snap_f24 vdd snap_load
xsnap_load_r25 snap_r25 vdd snap_load
xsnap_load_f25 snap_f25 vdd snap_load
xsnap_load_r26 snap_r26 vdd snap_load
xsnap_load_f26 snap_f26 vdd snap_load
xsnap_load_r27 snap_r27 vdd snap_load
xsnap_load_f27 snap_f27 vdd snap_load
xsnap_load_r28 snap_r28 vdd snap_load
xsnap_load_f28 snap_f28 vdd snap_load
xsnap_load_r29 snap_r29 vdd snap_load
xsnap_load_f29 snap_f29 vdd snap_load
xsnap_load_r30 snap_r30 vdd snap_load
xsnap_load_f30 snap_f30 vdd snap_load
xsnap_load_r31 snap_r31 vdd snap_load
xsnap_load_f31 snap_f31 vdd snap_load

.control
set xtrtol=7
save v(ref) v(hit) v(en) v(lock) v(xdut.hclk_r) v(xdut.hclk_f) v(xdut.tap1) v(xdut.tap32) v(xdut.xcore.hold) v(xdut.xcore.vctrl) i(vsupply) v(xdut.xcore.bank0) v(xdut.xcore.bank1) v(xdut.xcore.bank2) v(xdut.vref) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) v(xdut.tap32) v(snap_r0) v(snap_r1) v(snap_r2) v(snap_r3) v(snap_r4) v(snap_r5) v(snap_r6) v(snap_r7) v(snap_r8) v(snap_r9) v(snap_r10) v(snap_r11) v(snap_r12) v(snap_r13) v(snap_r14) v(snap_r15) v(snap_r16) v(snap_r17) v(snap_r18) v(snap_r19) v(snap_r20) v(snap_r21) v(snap_r22) v(snap_r23) v(snap_r24) v(snap_r25) v(snap_r26) v(snap_r27) v(snap_r28) v(snap_r29) v(snap_r30) v(snap_r31) v(snap_f0) v(snap_f1) v(snap_f2) v(snap_f3) v(snap_f4) v(snap_f5) v(snap_f6) v(snap_f7) v(snap_f8) v(snap_f9) v(snap_f10) v(snap_f11) v(snap_f12) v(snap_f13) v(snap_f14) v(snap_f15) v(snap_f16) v(snap_f17) v(snap_f18) v(snap_f19) v(snap_f20) v(snap_f21) v(snap_f22) v(snap_f23) v(snap_f24) v(snap_f25) v(snap_f26) v(snap_f27) v(snap_f28) v(snap_f29) v(snap_f30) v(snap_f31)
tran $t_step $t_stop 0 $t_max
wrdata hits_pins.txt v(ref) v(hit) v(en) v(lock) v(xdut.hclk_r) v(xdut.hclk_f) v(xdut.tap1) v(xdut.tap32) v(xdut.xcore.hold) v(xdut.xcore.vctrl) i(vsupply) v(xdut.xcore.bank0) v(xdut.xcore.bank1) v(xdut.xcore.bank2) v(xdut.vref)
wrdata hits_taps.txt v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) v(xdut.tap32)
wrdata hits_snap.txt v(snap_r0) v(snap_r1) v(snap_r2) v(snap_r3) v(snap_r4) v(snap_r5) v(snap_r6) v(snap_r7) v(snap_r8) v(snap_r9) v(snap_r10) v(snap_r11) v(snap_r12) v(snap_r13) v(snap_r14) v(snap_r15) v(snap_r16) v(snap_r17) v(snap_r18) v(snap_r19) v(snap_r20) v(snap_r21) v(snap_r22) v(snap_r23) v(snap_r24) v(snap_r25) v(snap_r26) v(snap_r27) v(snap_r28) v(snap_r29) v(snap_r30) v(snap_r31) v(snap_f0) v(snap_f1) v(snap_f2) v(snap_f3) v(snap_f4) v(snap_f5) v(snap_f6) v(snap_f7) v(snap_f8) v(snap_f9) v(snap_f10) v(snap_f11) v(snap_f12) v(snap_f13) v(snap_f14) v(snap_f15) v(snap_f16) v(snap_f17) v(snap_f18) v(snap_f19) v(snap_f20) v(snap_f21) v(snap_f22) v(snap_f23) v(snap_f24) v(snap_f25) v(snap_f26) v(snap_f27) v(snap_f28) v(snap_f29) v(snap_f30) v(snap_f31)
.endc
.end
