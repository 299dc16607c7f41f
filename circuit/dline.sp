.include dline_cell.sp
.include dline_mux.sp
.include dline_bias.sp

.subckt dline vdd vss vctrl refo run launch bank0 bank1 bank2 refd fbk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vref

* bias
xbias vdd vss vctrl vp vref dline_bias

* bank complements
xb0p bank0b bank0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static bit, small
xb0n bank0b bank0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static bit, small
xb1p bank1b bank1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static bit, small
xb1n bank1b bank1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static bit, small
xb2p bank2b bank2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static bit, small
xb2n bank2b bank2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static bit, small

* input muxes
* The dummy has run tied high and launch tied low, so refd follows refo in every mode with the line input's edge.
xmux vdd vss refo run launch line dline_mux
xdummy vdd vss refo vdd vss start dline_mux

* cells 0', 1 to 32 and 33
xcell0 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b start refd dline_cell
xcell1 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b line tap1 dline_cell
xcell2 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap1 tap2 dline_cell
xcell3 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap2 tap3 dline_cell
xcell4 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap3 tap4 dline_cell
xcell5 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap4 tap5 dline_cell
xcell6 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap5 tap6 dline_cell
xcell7 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap6 tap7 dline_cell
xcell8 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap7 tap8 dline_cell
xcell9 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap8 tap9 dline_cell
xcell10 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap9 tap10 dline_cell
xcell11 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap10 tap11 dline_cell
xcell12 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap11 tap12 dline_cell
xcell13 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap12 tap13 dline_cell
xcell14 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap13 tap14 dline_cell
xcell15 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap14 tap15 dline_cell
xcell16 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap15 tap16 dline_cell
xcell17 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap16 tap17 dline_cell
xcell18 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap17 tap18 dline_cell
xcell19 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap18 tap19 dline_cell
xcell20 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap19 tap20 dline_cell
xcell21 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap20 tap21 dline_cell
xcell22 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap21 tap22 dline_cell
xcell23 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap22 tap23 dline_cell
xcell24 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap23 tap24 dline_cell
xcell25 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap24 tap25 dline_cell
xcell26 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap25 tap26 dline_cell
xcell27 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap26 tap27 dline_cell
xcell28 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap27 tap28 dline_cell
xcell29 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap28 tap29 dline_cell
xcell30 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap29 tap30 dline_cell
xcell31 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap30 tap31 dline_cell
xcell32 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap31 tap32 dline_cell
xcell33 vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b tap32 fbk dline_cell

.ends dline
