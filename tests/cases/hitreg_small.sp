.subckt hitreg vdd vss clk in vref q
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ; tail
xin sidein in tail vss sg13_lv_nmos w=0.7u l=0.13u ; input
xref sideref vref tail vss sg13_lv_nmos w=0.7u l=0.13u ; reference
xnin outin outref sidein vss sg13_lv_nmos w=1u l=0.18u ; latch
xbin sidein late vss vss sg13_lv_nmos w=0.5u l=0.18u ; bypass
xdin late in late vss sg13_lv_nmos w=0.3u l=0.13u ; dummy
xq q outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; output
.ends
