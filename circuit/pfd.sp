.subckt pfd vdd vss ref fb rst up upb dn dnb

* up flop
xu1 ua ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge, inverter_delay_tt 1.0/0.5 sizing
xu2 ux rs ua vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset breaks the precharge
xu3 ux rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twice the unit, keeps the reset pulse near 200 ps
xu4 uy ux vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the unit, uy carries five gates
xu5 uy ref ub vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stack of two, twice the unit width
xu6 ub ux vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stack of two, twice the unit width

* up keepers
xu7 uxb ux vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; sense only
xu8 uxb ux vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; sense only
xu9 ux uxb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak, loses to the flop
xu10 ux uxb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak, loses to the flop
xu11 uq uy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter_delay_tt unit
xu12 uq uy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter_delay_tt unit
xu13 uy uq vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak, loses to the flop
xu14 uy uq vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak, loses to the flop

* up outputs, two stages each
xu15 upb uq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 2 um of pump gates
xu16 upb uq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 2 um of pump gates
xu17 ut vdd uy vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate in place of an inverter delay
xu18 ut vss uy vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; pass gate in place of an inverter delay
xu19 up ut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 2 um of pump gates
xu20 up ut vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 2 um of pump gates

* up output aligner
xu21 upb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; a third of the driver
xu22 upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; a third of the driver
xu23 up upb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; a third of the driver
xu24 up upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; a third of the driver

* down flop
xd1 da fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; equal to the up flop
xd2 dx rs da vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; equal to the up flop
xd3 dx rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equal to the up flop
xd4 dy dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; equal to the up flop
xd5 dy fb db vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equal to the up flop
xd6 db dx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equal to the up flop

* down keepers
xd7 dxb dx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; equal to the up flop
xd8 dxb dx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; equal to the up flop
xd9 dx dxb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; equal to the up flop
xd10 dx dxb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; equal to the up flop
xd11 dq dy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; equal to the up flop
xd12 dq dy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; equal to the up flop
xd13 dy dq vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; equal to the up flop
xd14 dy dq vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; equal to the up flop

* down outputs, two stages each
xd15 dnb dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; equal to the up outputs
xd16 dnb dq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equal to the up outputs
xd17 dt vdd dy vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; equal to the up outputs
xd18 dt vss dy vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; equal to the up outputs
xd19 dn dt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; equal to the up outputs
xd20 dn dt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; equal to the up outputs

* down output aligner
xd21 dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; equal to the up aligner
xd22 dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; equal to the up aligner
xd23 dn dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; equal to the up aligner
xd24 dn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; equal to the up aligner

* reset when both flops are set or rst is high
xr1 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static input, half unit
xr2 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static input, half unit
xr3 rr uy rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parallel inputs on a 1 um foot
xr4 rr dy rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parallel inputs on a 1 um foot
xr5 rn rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; foot
xr6 rr rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; rst path, timing free
xr7 ra uy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair at twice the unit
xr8 rr dy ra vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair at twice the unit
xr9 rc dy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the mirror stack, so both inputs see the same
xr10 rr uy rc vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the mirror stack, so both inputs see the same

* reset delay and drive
xr11 r1 rr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter_delay_tt unit
xr12 r1 rr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter_delay_tt unit
xr13 rs r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 4 um of flop gates
xr14 rs r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 4 um of flop gates

.ends pfd
