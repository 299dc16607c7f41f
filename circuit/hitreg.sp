.subckt hitreg vdd vss clk in vref q

* input pair and tail
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ; three times the pair so the tail node drops to about 20 mV (gmid_nmos_tt, l 0.13, vgs 1.2)
xin sidein in tail vss sg13_lv_nmos w=0.62u l=0.13u ; 0.62 of the 1 um tap gate budget, the rest goes to xdin; 11 uA at vgs 0.6 (gmid_nmos_tt, l 0.13, vgs 0.6: 18.4 uA/um, gm/id 10.4)
xref sideref vref tail vss sg13_lv_nmos w=0.62u l=0.13u ; matches xin

* regeneration
xnin outin outref sidein vss sg13_lv_nmos w=1u l=0.13u ; latch gm near mid-rail sets the resolution time at slow_cold (gmid_nmos_slow_cold, l 0.13, vgs 0.6: 6.6 uA/um)
xnref outref outin sideref vss sg13_lv_nmos w=1u l=0.13u ; matches xnin
xpin outin outref vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin, from the pmos side (gmid_pmos_slow_cold, l 0.13)
xpref outref outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches xpin

* precharge
xcin outin clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; resets the output in well under the 2 ns low phase (gmid_pmos_tt, l 0.13, vgs 1.19: 170 uA/um)
xcref outref clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; matches xcin
xsin sidein clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; resets the side node too, so no memory of the last decision is left
xsref sideref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xsin

* late clock
* With vref at vdd/2 the pair carries only about 11 uA, too little to drive the latch, so late grounds both side
* nodes and the latch regenerates on its own current. The register samples its tap about 80 ps after clk at tt
* (178 ps with a 200 ps late), and that delay adds straight to every hit's decode error, so late is kept short.
xlatep1 late_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; fast reset of late when clk falls, so precharge and bypass barely overlap
xlaten1 late_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; short delay: the pair integrates only until late, so late sets the sampling instant
xlatep2 late late_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the nmos, as the kit inverter ratio
xlaten2 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast fall of late
xbin sidein late vss vss sg13_lv_nmos w=0.5u l=0.13u ; grounds the side node within about 50 ps (gmid_nmos_tt, l 0.13, vgs 1.2)
xbref sideref late vss vss sg13_lv_nmos w=0.5u l=0.13u ; matches xbin

* kickback neutralization
* The input device draws charge from its tap as the side node and tail fall. Each dummy, source and drain on late,
* returns about that charge as late rises, so a firing register moves the tap edge by a few ps instead of about 9.
xdin late in late vss sg13_lv_nmos w=0.38u l=0.13u ; tuned on the starved-tap bench for the least edge shift; 0.62 + 0.38 um keeps the tap gate budget
xdref late vref late vss sg13_lv_nmos w=0.38u l=0.13u ; matches xdin so that vref and the tap see equal loads

* output inverters
xsetp set outin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, the same input load whatever the latch holds
xsetn set outin vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width
xresetp reset outref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xsetp
xresetn reset outref vss vss sg13_lv_nmos w=0.15u l=0.13u ; matches xsetn

* nor latch
xqpa qa reset vdd vdd sg13_lv_pmos w=1u l=0.13u ; stacked pmos twice the nmos, q drives the kit buffer and 10 fF of wire (inverter_delay_tt, 10 fF)
xqpb q qn qa vdd sg13_lv_pmos w=1u l=0.13u ; same as xqpa
xqna q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ; as the kit inverter's nmos (inverter_delay_tt)
xqnb q qn vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xqna
xnpa na set vdd vdd sg13_lv_pmos w=1u l=0.13u ; mirror of the q gate
xnpb qn q na vdd sg13_lv_pmos w=1u l=0.13u ; same as xnpa
xnna qn set vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xqna
xnnb qn q vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xqnb
.ends
