.subckt dline_cell vdd vss vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b in out

* first inverter
xhead1 top1 vp vdd vdd sg13_lv_pmos w=8.4u l=0.13u $ 4.2x the replica diode, see note below
xp1 mid in top1 vdd sg13_lv_pmos w=1.2u l=0.13u $ drops under 0.15 V at the starve current
xn1 mid in foot1 vss sg13_lv_nmos w=0.6u l=0.13u $ as xp1; 0.5/1.0 um made the cell 3% slower
xfoot1 foot1 vctrl vss vss sg13_lv_nmos w=6u l=1u $ 117 uA at vdd/2 (gmid_nmos_tt, l 1.0, vgs 0.6: 19.55 uA/um)

* second inverter
xhead2 top2 vp vdd vdd sg13_lv_pmos w=8.4u l=0.13u $ as xhead1
xp2 out mid top2 vdd sg13_lv_pmos w=1.2u l=0.13u $ as xp1
xn2 out mid foot2 vss sg13_lv_nmos w=0.6u l=0.13u $ as xn1
xfoot2 foot2 vctrl vss vss sg13_lv_nmos w=6u l=1u $ as xfoot1

* The short head devices see less drain voltage in the cell than the replica diode does, so they are made 1.4x
* wider than the nmos ratio (3x) to keep rise and fall within 3% at tt over every code.

* range bank on the inner node
xs0n mid bank0 load0 vss sg13_lv_nmos w=0.3u l=0.13u $ pmos twice the nmos so both edges see the load alike
xs0p mid bank0b load0 vdd sg13_lv_pmos w=0.6u l=0.13u $ as xs0n
xc0a load0 vss cap_cmim w=1.8u l=1.8u $ 5.2 fF unit, about 1.22x per code step at tt against 1.28
xs1n mid bank1 load1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ two unit switches
xs1p mid bank1b load1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ two unit switches
xc1a load1 vss cap_cmim w=1.8u l=1.8u $ unit
xc1b load1 vss cap_cmim w=1.8u l=1.8u $ unit
xs2n mid bank2 load2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 $ four unit switches
xs2p mid bank2b load2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4 $ four unit switches
xc2a load2 vss cap_cmim w=1.8u l=1.8u $ unit
xc2b load2 vss cap_cmim w=1.8u l=1.8u $ unit
xc2c load2 vss cap_cmim w=1.8u l=1.8u $ unit
xc2d load2 vss cap_cmim w=1.8u l=1.8u $ unit

.ends dline_cell
