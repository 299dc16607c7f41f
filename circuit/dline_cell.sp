.subckt dline_cell vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b in out

* first inverter
xhead1 top1 vp vdd vdd sg13_lv_pmos w=16.8u l=0.13u $ 1.4x the feet's ratio to the replica, see note below
xp1 mid in top1 vdd sg13_lv_pmos w=2.4u l=0.13u $ wide enough that the starve devices set the edge, see note below
xn1 mid in foot1 vss sg13_lv_nmos w=1.2u l=0.13u $ as xp1
xfoot1 foot1 vctrl vss vss sg13_lv_nmos w=12u l=1u $ 106 uA at vdd/2 at slow_cold (gmid_nmos_slow_cold, l 1.0, vgs 0.54: 8.86 uA/um)

* second inverter
xhead2 top2 vp vdd vdd sg13_lv_pmos w=16.8u l=0.13u $ as xhead1
xp2 out mid top2 vdd sg13_lv_pmos w=2.4u l=0.13u $ as xp1
xn2 out mid foot2 vss sg13_lv_nmos w=1.2u l=0.13u $ as xn1
xfoot2 foot2 vctrl vss vss sg13_lv_nmos w=12u l=1u $ as xfoot1

* The drawn wiring adds about 6 fF to mid and 4 fF to the tap, which made code 0 take 1.8 periods at slow_cold with
* the first sizes. Code 0 must stay under 1.25 periods there, so the feet, heads and core were widened together until
* the core no longer shared the edge with the starve devices. The bank loads mid alone, so any difference between head
* and foot current pulls rise and fall apart along the line. The short heads see less drain voltage in the cell than
* the replica diode does, so they are made 1.4 times wider than the feet's ratio to the replica (2.4x); at 1.17 times
* a tap's high time grew by 3.5 LSB from tap 1 to tap 32 at tt and a snapshot bubbled.

* range bank on the inner node
xs0n mid bank0 load0 vss sg13_lv_nmos w=0.3u l=0.13u $ pmos twice the nmos so both edges see the load alike
xs0p mid bank0b load0 vdd sg13_lv_pmos w=0.6u l=0.13u $ as xs0n
xc0a load0 vss cap_cmim w=2.8u l=2.8u $ 12 fF unit; the wiring dilutes each step, and smaller units left code 7 short at the fast corners
xs1n mid bank1 load1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ two unit switches
xs1p mid bank1b load1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ two unit switches
xc1a load1 vss cap_cmim w=2.8u l=2.8u $ unit
xc1b load1 vss cap_cmim w=2.8u l=2.8u $ unit
xs2n mid bank2 load2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 $ four unit switches
xs2p mid bank2b load2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4 $ four unit switches
xc2a load2 vss cap_cmim w=2.8u l=2.8u $ unit
xc2b load2 vss cap_cmim w=2.8u l=2.8u $ unit
xc2c load2 vss cap_cmim w=2.8u l=2.8u $ unit
xc2d load2 vss cap_cmim w=2.8u l=2.8u $ unit

.ends dline_cell
