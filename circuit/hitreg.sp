.subckt hitreg vdd vss clk in vref q

* input pair and tail
xtail tail clk vss vss sg13_lv_nmos w=2.8u l=0.13u ; 3.3 times the pair, so the pair conducts early in the rising clk edge
xin sidein in tail vss sg13_lv_nmos w=0.85u l=0.13u ; 16 uA at vgs 0.6 (gmid_nmos_tt, l 0.13, vgs 0.6: 18.4 uA/um, gm/id 10.4); 0.87 um loaded the tap more than the old 0.62 + 0.38 um did at slow_cold with clk low
xref sideref vref tail vss sg13_lv_nmos w=0.85u l=0.13u ; matches xin
* There is no kickback dummy. A firing register moves its tap edge by at most 9 ps without one (kick_max_ps at
* slow_cold), and a dummy's gate would come out of the pair's share of the tap load.

* regeneration
* The side nodes are not precharged. They float near vdd - Vt under the precharged outputs, so the latch nmos conduct
* as soon as the tail does and the pair's difference goes straight into the outputs. After a long idle they creep up
* towards vdd, which costs about a tenth of the gain (the bank bench's first two hits).
xnin outin outref sidein vss sg13_lv_nmos w=2u l=0.24u ; four times the area of a 1/0.13 device for half its mismatch, at the same strength (gmid_nmos_slow_cold, vgs 0.6)
xnref outref outin sideref vss sg13_lv_nmos w=2u l=0.24u ; matches xnin
xpin outin outref vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin, from the pmos side (gmid_pmos_slow_cold, l 0.13)
xpref outref outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches xpin

* precharge
xcin outin clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; resets the output in well under the 2 ns low phase (reset_ps of the block bench), with less load on clk (gmid_pmos_tt, l 0.13, vgs 1.19: 170 uA/um)
xcref outref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xcin

* side node equalizer
* A tap that is high while clk is low joins sidein to the tail, which the last evaluation left near ground, and
* sidein stays pulled down after the tap falls. Without xeq a register then leaned towards 1 with its tap at 0 V,
* since at slow_cold vref is close to the nmos threshold and the pair gives little current against that lead.
xeq sidein clk sideref vdd sg13_lv_pmos w=0.6u l=0.13u ; 0.3 um still misread a tap that fell 150 ps before clk at slow_cold

* late clock
* With vref at vdd/2 the pair carries too little to drive the latch fast, so late grounds both side nodes and the
* latch regenerates on its own current. The first inverter is skewed low and the second high, so late rises about
* 45 ps after clk at tt; the register samples its tap about 45 ps after clk (66 ps at slow_cold, aperture_ps).
xlatep1 late_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast reset of late when clk falls; 0.5 um cost 10 fJ a cycle
xlaten1 late_b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ; 1.5 times xlatep1, so late_b falls early in the rising clk edge; 2 um sampled 6 ps sooner at slow_cold but left a register of the bank bench's sample 5 wrong after a long idle, 1 um sampled 10 ps later
xlatep2 late late_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; six times the nmos, so late rises as soon as late_b starts to fall
xlaten2 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast fall of late
xbin sidein late vss vss sg13_lv_nmos w=1u l=0.24u ; area for mismatch as xnin, same strength as the 0.5/0.13 device before (gmid_nmos_tt, vgs 1.2)
xbref sideref late vss vss sg13_lv_nmos w=1u l=0.24u ; matches xbin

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
