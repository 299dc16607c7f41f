.subckt hitdrv vdd vss hit hclk_r hclk_f

* pin receiver
xrxp hitb hit vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the nmos for a mid-rail threshold, so rise and fall of the pin see equal delay (inverter_delay_tt)
xrxn hitb hit vss vss sg13_lv_nmos w=1u l=0.13u ; about 5 fF on the pin, nothing against 50 ohm
xsplitp split hitb vdd vdd sg13_lv_pmos w=2u l=0.13u ; restores hit polarity before the split (inverter_delay_tt, 10 fF)
xsplitn split hitb vss vss sg13_lv_nmos w=1u l=0.13u ; same ratio as the receiver

* true and complement
* The complement branch passes split through an always-on transmission gate sized to match the true branch's
* inverter, and the weak cross-coupled pair pulls the two crossings together.
xtruep rise_b split vdd vdd sg13_lv_pmos w=2u l=0.13u ; same as xsplitp
xtruen rise_b split vss vss sg13_lv_nmos w=1u l=0.13u ; same as xsplitn
xpassn fall_b vdd split vss sg13_lv_nmos w=0.8u l=0.13u ; transmission gate, nmos half, always on; 0.8 and 1.6 um tuned for equal delay of the two spines (hitdrv bench, tt)
xpassp fall_b vss split vdd sg13_lv_pmos w=1.6u l=0.13u ; transmission gate, pmos half, always on
xtiep1 rise_b fall_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cross-coupled aligner, a quarter of the branch drive
xtien1 rise_b fall_b vss vss sg13_lv_nmos w=0.25u l=0.13u ; same
xtiep2 fall_b rise_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; same
xtien2 fall_b rise_b vss vss sg13_lv_nmos w=0.25u l=0.13u ; same

* rising-edge spine
xr1p rise_1 rise_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; first of three stages tapered by about 4 (inverter_delay_tt)
xr1n rise_1 rise_b vss vss sg13_lv_nmos w=1u l=0.13u ; same
xr2p rise_2 rise_1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; second stage, four times the first
xr2n rise_2 rise_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same
xr3p hclk_r rise_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; spine of 32 clk inputs and wire, about 280 fF, edges under 100 ps 10-90 (gmid_pmos_tt, l 0.13, vgs 1.19: 170 uA/um)
xr3n hclk_r rise_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; half the pmos, as in the kit inverter ratio

* falling-edge spine
xf1p fall_1 fall_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches xr1p
xf1n fall_1 fall_b vss vss sg13_lv_nmos w=1u l=0.13u ; matches xr1n
xf2p fall_2 fall_1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; matches xr2p
xf2n fall_2 fall_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xr2n
xf3p hclk_f fall_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; matches xr3p
xf3n hclk_f fall_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; matches xr3n
.ends
