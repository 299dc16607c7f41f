.subckt hitreg vdd vss clk in vref q

* preamplifier
* The pair integrates its difference on prein and preref from the rising clk until late_b falls, then stops with
* both nodes still high, so the latch pair below them works in saturation at every corner.
xstop tail late_b foot vss sg13_lv_nmos w=1.4u l=0.13u ; ends the integration when late_b falls; with xtail it pulls the tail down early in the clk edge (aperture_ps)
xtail foot clk vss vss sg13_lv_nmos w=1.4u l=0.13u ; matches xstop
xin prein in tail vss sg13_lv_nmos w=1u l=0.16u ; the pair sets the offset (its threshold difference alone gave 29 mV rms over seeds 1 to 8 at 0.85/0.13 um), so it takes the area that keeps the tap load below the old register's (load_low_ff)
xref preref vref tail vss sg13_lv_nmos w=1u l=0.16u ; matches xin
xpcin prein clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, the integrating node's capacitance sets the preamplifier's gain
xpcref preref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xpcin
* There is no kickback dummy. A firing register moves its tap edge by at most 8 ps without one (kick_max_ps).

* latch input pair
* Each device takes the opposite preamplifier node, so a tap above vref still pulls outin down.
xbin sidein preref latetail vss sg13_lv_nmos w=1u l=0.24u ; area for mismatch, which the preamplifier's gain divides (about 0.4 mV at the input for 1 mV of threshold at tt)
xbref sideref prein latetail vss sg13_lv_nmos w=1u l=0.24u ; matches xbin
xlatetail latetail late vss vss sg13_lv_nmos w=2u l=0.13u ; common tail, so its own mismatch does not reach the decision

* regeneration
xnin outin outref sidein vss sg13_lv_nmos w=2u l=0.24u ; four times the area of a 1/0.13 device for half its mismatch, at the same strength (gmid_nmos_slow_cold, vgs 0.6)
xnref outref outin sideref vss sg13_lv_nmos w=2u l=0.24u ; matches xnin
xpin outin outref vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xnin, from the pmos side (gmid_pmos_slow_cold, l 0.13)
xpref outref outin vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches xpin

* precharge
* The side nodes are precharged as well. Left floating, they kept the last decision's imbalance and the register
* alternated its decisions with a constant tap.
xcin outin clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; resets the output in well under the 2 ns low phase (reset_ps of the block bench), with less load on clk (gmid_pmos_tt, l 0.13, vgs 1.19: 170 uA/um)
xcref outref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xcin
xsin sidein clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xcin
xsref sideref clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; matches xsin

* late clock
* The first inverter is skewed low and the second high. late_b falls some 30 ps after clk at tt and ends the
* preamplifier's integration, and late starts the latch one inverter later.
xlatep1 late_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast reset of late when clk falls; 0.5 um cost 10 fJ a cycle
xlaten1 late_b clk vss vss sg13_lv_nmos w=1u l=0.13u ; as xlatep1, so late_b falls late enough for the stack to pull a tail left high by a long idle below the pair's threshold at slow_cold; at 1.5 um a register read wrong after a long idle, at 0.8/0.4 um prein fell to 0.24 V at fast_hot and the latch pair starved
xlatep2 late late_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; six times the nmos, so late rises as soon as late_b starts to fall
xlaten2 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast fall of late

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
