.subckt dline_bias vdd vss vctrl vp vref

* replica of one starve pair
xrn vp vctrl vss vss sg13_lv_nmos w=5u l=1u $ 98 uA (gmid_nmos_tt, l 1.0, vgs 0.6: 19.55 uA/um), for the vp pole, see below
xrp vp vp vdd vdd sg13_lv_pmos w=5u l=0.13u $ |vgs| 0.65 V at 98 uA (gmid_pmos_tt, l 0.13, vgs 0.65: 19.45 uA/um)

* The vp pole lags half of every cell's delay behind vctrl. At 4 ns (slow_cold) with a 39 uA replica, the second
* cycle after a reference kick moved as much as the first. The replica grew with the heads on vp, which keeps the pole
* near 2.5 ns at slow_cold.

* self-biased small copy of the cell inverter
xvh top vp vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ a twelfth of a head device
xvp vref vref top vdd sg13_lv_pmos w=0.6u l=0.13u $ half the cell core, strong enough to charge the decoupling
xvn vref vref foot vss sg13_lv_nmos w=0.3u l=0.13u $ half the cell core
xvf foot vctrl vss vss sg13_lv_nmos w=1u l=1u $ a twelfth of a foot device

* vref decoupling
xcv1 vref vss cap_cmim w=30u l=30u $ 1.35 pF each; three hold a firing bank to 15 mV at fast_hot
xcv2 vref vss cap_cmim w=30u l=30u $ as xcv1
xcv3 vref vss cap_cmim w=30u l=30u $ as xcv1

.ends dline_bias
