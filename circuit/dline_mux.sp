.subckt dline_mux vdd vss in run launch out

* and-or-invert
xpa pull in vdd vdd sg13_lv_pmos w=2u l=0.13u $ two in series with xpl, so twice xpo
xpr pull run vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xpa
xpl outb launch pull vdd sg13_lv_pmos w=2u l=0.13u $ as xpa
xna outb in stack vss sg13_lv_nmos w=1u l=0.13u $ two in series, so twice xno
xnr stack run vss vss sg13_lv_nmos w=1u l=0.13u $ as xna
xnl outb launch vss vss sg13_lv_nmos w=0.5u l=0.13u $ launch only holds the line high

* output inverter
xpo out outb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2:1 for equal edges into one cell input
xno out outb vss vss sg13_lv_nmos w=1u l=0.13u $ as xpo

.ends dline_mux
