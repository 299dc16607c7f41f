.subckt chargepump vdd vss up upb dn dnb hold vctrl

* nmos reference, 5 uA
xrbias vdd nbc vss rppd w=0.5u l=26u b=9 ; 137k, (vdd - 0.52 V) / 5 uA at tt
xrcn nbc nb vss rppd w=0.5u l=17u b=3 ; 36k, 0.18 V across sets the source device's vds
xn2r nb nbc ncr vss sg13_lv_nmos w=3u l=0.5u ng=1 ; cascode unit, 1.7 uA/um, gm/id 17 (gmid_nmos_tt, l 0.5, vgs 0.33)
xn1r ncr nb vss vss sg13_lv_nmos w=3u l=1u ng=1 ; source unit, 1.7 uA/um, gm/id 15 (gmid_nmos_tt, l 1.0, vgs 0.33)

* pmos reference fed from an nmos copy
xn2m pbc nbc ncm vss sg13_lv_nmos w=3u l=0.5u ng=1 ; copy of the cascode unit
xn1m ncm nb vss vss sg13_lv_nmos w=3u l=1u ng=1 ; copy of the source unit
xrcp pb pbc vss rppd w=0.5u l=17u b=3 ; 36k, as the nmos side
xp2r pb pbc pcr vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; cascode unit, 1 uA/um, gm/id 15 (gmid_pmos_tt, l 0.5, vgs 0.45)
xp1r pcr pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; source unit, 1 uA/um, gm/id 15 (gmid_pmos_tt, l 0.5, vgs 0.45)

* up source, steered between vctrl and the mid tap
* The sources never switch off. Their idle current goes to the mid tap, which the search leaves within about 50 mV of
* the locked vctrl, so the steered node hardly moves. Both steering pairs are full transmission gates, because
* single devices switched the up and down pairs at different gate levels and left 30 ps of static phase error.
xp1 pc pb vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30 ; thirty source units, 150 uA: the line's 13 to 25 ns/V on 5.4 pF needs it for g near 0.3
xp2 du pbc pc vdd sg13_lv_pmos w=150u l=0.5u ng=30 ; thirty cascode units
xpon du upb vctrl vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ; 21 uA/um at vgs 0.75 V (gmid_pmos_slow_cold, l 0.13), 7.5 um for the 150 uA
xnpon du up vctrl vss sg13_lv_nmos w=7.5u l=0.13u ng=4 ; 30 uA/um at vgs 0.73 V (gmid_nmos_slow_cold, l 0.13), equal halves
xpoff du up mid vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ; equal to the vctrl gate
xnpoff du upb mid vss sg13_lv_nmos w=7.5u l=0.13u ng=4 ; equal to the vctrl gate

* down sink, steered between vctrl and the mid tap
xn1 nc nb vss vss sg13_lv_nmos w=90u l=1u ng=30 ; thirty source units, 150 uA
xn2 dd nbc nc vss sg13_lv_nmos w=90u l=0.5u ng=30 ; thirty cascode units
xnon dd dn vctrl vss sg13_lv_nmos w=7.5u l=0.13u ng=4 ; equal to the up gates, cascodes stay saturated at 0.35 V
xpnon dd dnb vctrl vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ; equal to the up gates
xnoff dd dnb mid vss sg13_lv_nmos w=7.5u l=0.13u ng=4 ; equal to the up gates
xpnoff dd dn mid vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ; equal to the up gates

* loop filter
xcf vctrl vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, small beside the 4.9 pF of starve gates on vctrl

* mid tap, always on
xrtop vdd mid vss rppd w=0.5u l=24u b=3 ; 50k, 14 uW for both legs at tt
xrbot mid vss vss rppd w=0.5u l=24u b=3 ; 50k

* holdb
xhinv holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter_delay_tt unit
xhinvp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter_delay_tt unit

* stronger legs while hold is high
* The 50k legs alone would give a precharge time constant near 70 ns at slow_cold. The 10k legs bring it to
* about 13 ns and cost 100 uW only during start-up.
xps st holdb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 ; equal in resistance to the nmos leg switch, so the tap stays within 1 mV (170 vs 344 uA/um, gmid_pmos_tt and gmid_nmos_tt, l 0.13, vgs 1.19)
xrst st mid vss rppd w=0.5u l=19.4u b=0 ; 10k, 5k at the tap with its partner
xrsb mid sb vss rppd w=0.5u l=19.4u b=0 ; 10k
xns sb hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; about 2% of its leg (gmid_nmos_tt, l 0.13, vgs 1.19)

* hold switch
xnh mid hold vctrl vss sg13_lv_nmos w=4u l=1u ng=1 ; 8.9 uA/um at vgs 0.54 V (gmid_nmos_slow_cold, l 1.0), long for the low threshold
xph mid holdb vctrl vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; 1.5 uA/um at vgs 0.54 V (gmid_pmos_slow_cold, l 0.5), wide so its release charge cancels the nmos

.ends chargepump
