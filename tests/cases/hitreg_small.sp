.subckt hitreg vdd vss clk in vref q
xstop tail late_b foot vss sg13_lv_nmos w=1u l=0.13u ; stop
xtail foot clk vss vss sg13_lv_nmos w=1u l=0.13u ; tail
xin prein in tail vss sg13_lv_nmos w=0.7u l=0.13u ; input
xref preref vref tail vss sg13_lv_nmos w=0.7u l=0.13u ; reference
xpcin prein clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge
xbin sidein preref latetail vss sg13_lv_nmos w=0.5u l=0.18u ; latch input
xdin late in late vss sg13_lv_nmos w=0.3u l=0.13u ; dummy
xq q outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; output
.ends
