Lector tdc bench, lock phase: the core from a supply ramp through the search to the flag
.include header.spice
.include cells.spice
.include lector.spice
.include stimulus.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["./search.vvp"] delay=1p
.option method=gear

* pins; the reference waveform, with its one long period, comes from stimulus.spice
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
rref_pin ref_src ref 50
ven_pin en_src 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren_pin en_src en 50
xdut vdd 0 ref en lock tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vref lector_core
xlock_load lock_in lock vdd 0 sg13g2_buf_1
xlock_wire lock 0 cparasitic c=10f

* each tap carries the idle input networks of its two hit registers, written from hitreg by the bench: the leading
* register waits with its clock low, the trailing one, clocked by the inverted hit, with its clock high
.include registers.spice
xleading1 tap1 vref vdd 0 register_idle
xtrailing1 tap1 vref vdd 0 register_held
xleading2 tap2 vref vdd 0 register_idle
xtrailing2 tap2 vref vdd 0 register_held
xleading3 tap3 vref vdd 0 register_idle
xtrailing3 tap3 vref vdd 0 register_held
xleading4 tap4 vref vdd 0 register_idle
xtrailing4 tap4 vref vdd 0 register_held
xleading5 tap5 vref vdd 0 register_idle
xtrailing5 tap5 vref vdd 0 register_held
xleading6 tap6 vref vdd 0 register_idle
xtrailing6 tap6 vref vdd 0 register_held
xleading7 tap7 vref vdd 0 register_idle
xtrailing7 tap7 vref vdd 0 register_held
xleading8 tap8 vref vdd 0 register_idle
xtrailing8 tap8 vref vdd 0 register_held
xleading9 tap9 vref vdd 0 register_idle
xtrailing9 tap9 vref vdd 0 register_held
xleading10 tap10 vref vdd 0 register_idle
xtrailing10 tap10 vref vdd 0 register_held
xleading11 tap11 vref vdd 0 register_idle
xtrailing11 tap11 vref vdd 0 register_held
xleading12 tap12 vref vdd 0 register_idle
xtrailing12 tap12 vref vdd 0 register_held
xleading13 tap13 vref vdd 0 register_idle
xtrailing13 tap13 vref vdd 0 register_held
xleading14 tap14 vref vdd 0 register_idle
xtrailing14 tap14 vref vdd 0 register_held
xleading15 tap15 vref vdd 0 register_idle
xtrailing15 tap15 vref vdd 0 register_held
xleading16 tap16 vref vdd 0 register_idle
xtrailing16 tap16 vref vdd 0 register_held
xleading17 tap17 vref vdd 0 register_idle
xtrailing17 tap17 vref vdd 0 register_held
xleading18 tap18 vref vdd 0 register_idle
xtrailing18 tap18 vref vdd 0 register_held
xleading19 tap19 vref vdd 0 register_idle
xtrailing19 tap19 vref vdd 0 register_held
xleading20 tap20 vref vdd 0 register_idle
xtrailing20 tap20 vref vdd 0 register_held
xleading21 tap21 vref vdd 0 register_idle
xtrailing21 tap21 vref vdd 0 register_held
xleading22 tap22 vref vdd 0 register_idle
xtrailing22 tap22 vref vdd 0 register_held
xleading23 tap23 vref vdd 0 register_idle
xtrailing23 tap23 vref vdd 0 register_held
xleading24 tap24 vref vdd 0 register_idle
xtrailing24 tap24 vref vdd 0 register_held
xleading25 tap25 vref vdd 0 register_idle
xtrailing25 tap25 vref vdd 0 register_held
xleading26 tap26 vref vdd 0 register_idle
xtrailing26 tap26 vref vdd 0 register_held
xleading27 tap27 vref vdd 0 register_idle
xtrailing27 tap27 vref vdd 0 register_held
xleading28 tap28 vref vdd 0 register_idle
xtrailing28 tap28 vref vdd 0 register_held
xleading29 tap29 vref vdd 0 register_idle
xtrailing29 tap29 vref vdd 0 register_held
xleading30 tap30 vref vdd 0 register_idle
xtrailing30 tap30 vref vdd 0 register_held
xleading31 tap31 vref vdd 0 register_idle
xtrailing31 tap31 vref vdd 0 register_held
xleading32 tap32 vref vdd 0 register_idle
xtrailing32 tap32 vref vdd 0 register_held

.control
set xtrtol=7
save v(vref) v(ref) v(en) v(lock) v(xdut.refd) v(xdut.fbk) v(xdut.vctrl) v(xdut.run) v(xdut.hold) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2) v(xdut.xpump.mid) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) i(vsupply)
tran $t_step $t_stop 0 $t_max
wrdata lock_pins.txt v(ref) v(en) v(lock) v(xdut.refd) v(xdut.fbk) v(xdut.run) v(xdut.hold) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2)
wrdata lock_analog.txt v(xdut.vctrl) v(xdut.xpump.mid) i(vsupply) v(vref)
wrdata lock_taps.txt v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32)
.endc
.end
