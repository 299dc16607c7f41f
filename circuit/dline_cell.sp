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

* The first drawn wiring added about 6 fF to mid and 4 fF to the tap, which made code 0 take 1.8 periods at slow_cold with
* the first sizes. Code 0 must stay under 1.25 periods there, so the feet, heads and core were widened together until
* the core no longer shared the edge with the starve devices. The short heads see less drain voltage in the cell than
* the replica diode does, so they are made 1.4 times wider than the feet's ratio to the replica (2.4x).

* range bank, split between mid and the tap
* Head and foot currents differ by up to a fifth over the corners. A load on one node alone turns that into a
* difference between rise and fall that adds up along the line, so each bit loads both nodes alike, and a fixed
* trim on mid makes up for what the tap carries beyond it (wiring, the runs to the banks, two register inputs).
xs0n mid bank0 load0 vss sg13_lv_nmos w=0.15u l=0.13u $ half unit switch; pmos twice the nmos so both edges see the load alike
xs0p mid bank0b load0 vdd sg13_lv_pmos w=0.3u l=0.13u $ as xs0n
xc0 load0 vss cap_cmim w=1.97u l=1.97u $ half unit, 6.1 fF
xs1n mid bank1 load1 vss sg13_lv_nmos w=0.3u l=0.13u $ unit switch
xs1p mid bank1b load1 vdd sg13_lv_pmos w=0.6u l=0.13u $ unit switch
xc1 load1 vss cap_cmim w=2.8u l=2.8u $ 12.2 fF unit; the wiring dilutes each step, and smaller units left code 7 short at the fast corners
xs2n mid bank2 load2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ two unit switches
xs2p mid bank2b load2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ two unit switches
xc2a load2 vss cap_cmim w=2.8u l=2.8u $ unit
xc2b load2 vss cap_cmim w=2.8u l=2.8u $ unit
xt0n out bank0 tload0 vss sg13_lv_nmos w=0.15u l=0.13u $ as xs0n
xt0p out bank0b tload0 vdd sg13_lv_pmos w=0.3u l=0.13u $ as xs0p
xd0 tload0 vss cap_cmim w=1.97u l=1.97u $ as xc0
xt1n out bank1 tload1 vss sg13_lv_nmos w=0.3u l=0.13u $ as xs1n
xt1p out bank1b tload1 vdd sg13_lv_pmos w=0.6u l=0.13u $ as xs1p
xd1 tload1 vss cap_cmim w=2.8u l=2.8u $ as xc1
xt2n out bank2 tload2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ as xs2n
xt2p out bank2b tload2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ as xs2p
xd2a tload2 vss cap_cmim w=2.8u l=2.8u $ as xc2a
xd2b tload2 vss cap_cmim w=2.8u l=2.8u $ as xc2b
xtrim mid vss cap_cmim w=1.7u l=1.7u $ 4.6 fF and about 2.3 fF of its wiring; on the extracted line the high time grows
* by -50, +16 and +47 ps along the line at slow_cold, tt and fast_hot, and code 0 takes 1.20 periods at slow_cold

.ends dline_cell
