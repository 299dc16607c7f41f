.subckt hitreg vdd vss clk in vref q

* input pair and tail
xtail tail clk vss vss sg13_lv_nmos w=1.5u l=0.13u ; 2.4 times the pair, the tail node still falls to about 20 mV within 30 ps of clk; 2 um gave no earlier sampling, and the saving offsets part of the late inverters' clock load
xin sidein in tail vss sg13_lv_nmos w=0.62u l=0.13u ; 0.62 of the 1 um tap gate budget, the rest goes to xdin; 11 uA at vgs 0.6 (gmid_nmos_tt, l 0.13, vgs 0.6: 18.4 uA/um, gm/id 10.4)
xref sideref vref tail vss sg13_lv_nmos w=0.62u l=0.13u ; matches xin

* regeneration
xnin outin outref sidein vss sg13_lv_nmos w=1u l=0.13u ; latch gm near mid-rail sets the resolution time at slow_cold (gmid_nmos_slow_cold, l 0.13, vgs 0.6: 6.6 uA/um)
xnref outref outin sideref vss sg13_lv_nmos w=1u l=0.13u ; matches xnin
xpin outin outref vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin, from the pmos side (gmid_pmos_slow_cold, l 0.13)
xpref outref outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches xpin

* precharge
xcin outin clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; resets the output in well under the 2 ns low phase (reset_ps of the block bench), with less load on clk (gmid_pmos_tt, l 0.13, vgs 1.19: 170 uA/um)
xcref outref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xcin
xsin sidein clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; resets the side node too, so no memory of the last decision is left; minimum width, as it fights xbin until late falls
xsref sideref clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; matches xsin

* late clock
* With vref at vdd/2 the pair carries only about 11 uA, too little to drive the latch, so late grounds both side
* nodes and the latch regenerates on its own current. The pair integrates from the tail's turn-on until late, so
* the register samples its tap midway, and that delay adds straight to every hit's decode error. The first inverter
* is skewed low and the second high, so late rises about 40 ps after clk at tt and the tap is sampled about 45 ps
* after clk (67 ps at slow_cold, aperture_ps of the block bench). A shorter window leaves less gain ahead of the
* latch, whose mismatch then dominates the input offset, so late is not made earlier still.
xlatep1 late_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast reset of late when clk falls, so precharge and bypass barely overlap; 0.5 um cost 10 fJ a cycle in that overlap
xlaten1 late_b clk vss vss sg13_lv_nmos w=2u l=0.13u ; twice xlatep1, so late_b falls early in the rising clk edge; late sets the sampling instant
xlatep2 late late_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; six times the nmos, so late rises as soon as late_b starts to fall, into xbin, xbref and the dummies
xlaten2 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast fall of late
xbin sidein late vss vss sg13_lv_nmos w=0.5u l=0.13u ; grounds the side node within about 50 ps (gmid_nmos_tt, l 0.13, vgs 1.2); 1 um sampled 5 ps sooner but raised the input offset by a third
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
