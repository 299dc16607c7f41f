.subckt refin vdd vss ref refo clk

* input stage
xip refn ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the inverter_delay_tt unit, about 4 fF on the pin
xin refn ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twice the inverter_delay_tt unit

* line and dummy mux drive
xop refo refn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; two mux inputs and wire, about 15 fF (inverter_delay_tt, 20 fF row scaled by 3)
xon refo refn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the pmos

* logic clock, kept apart so the logic load does not move refo
xcp clk refn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one buffer input and wire, about 5 fF (inverter_delay_tt, 5 fF row)
xcn clk refn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the pmos

.ends refin
