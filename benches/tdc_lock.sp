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

* each tap carries the input devices of its two hit registers
.subckt register_inputs tap
xleading 0 tap 0 0 sg13_lv_nmos w=1u l=0.13u
xtrailing 0 tap 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
xregs1 tap1 register_inputs
xregs2 tap2 register_inputs
xregs3 tap3 register_inputs
xregs4 tap4 register_inputs
xregs5 tap5 register_inputs
xregs6 tap6 register_inputs
xregs7 tap7 register_inputs
xregs8 tap8 register_inputs
xregs9 tap9 register_inputs
xregs10 tap10 register_inputs
xregs11 tap11 register_inputs
xregs12 tap12 register_inputs
xregs13 tap13 register_inputs
xregs14 tap14 register_inputs
xregs15 tap15 register_inputs
xregs16 tap16 register_inputs
xregs17 tap17 register_inputs
xregs18 tap18 register_inputs
xregs19 tap19 register_inputs
xregs20 tap20 register_inputs
xregs21 tap21 register_inputs
xregs22 tap22 register_inputs
xregs23 tap23 register_inputs
xregs24 tap24 register_inputs
xregs25 tap25 register_inputs
xregs26 tap26 register_inputs
xregs27 tap27 register_inputs
xregs28 tap28 register_inputs
xregs29 tap29 register_inputs
xregs30 tap30 register_inputs
xregs31 tap31 register_inputs
xregs32 tap32 register_inputs

.control
save v(vref) v(ref) v(en) v(lock) v(xdut.refd) v(xdut.fbk) v(xdut.vctrl) v(xdut.run) v(xdut.hold) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2) v(xdut.xpump.mid) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) i(vsupply)
tran $t_step $t_stop 0 $t_max
wrdata lock_pins.txt v(ref) v(en) v(lock) v(xdut.refd) v(xdut.fbk) v(xdut.run) v(xdut.hold) v(xdut.bank0) v(xdut.bank1) v(xdut.bank2)
wrdata lock_analog.txt v(xdut.vctrl) v(xdut.xpump.mid) i(vsupply) v(vref)
wrdata lock_taps.txt v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32)
.endc
.end
