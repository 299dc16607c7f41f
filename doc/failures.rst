Design failures
===============

Each entry is a failure met while the macro was designed, drawn and verified, with its cause and the fix that was taken.

Charge pump and detector
------------------------

Cascode bias resistors too short
   The rppd resistors that set the cascodes' drain-source margin were drawn 7.6 um long, about 3.9 kohm instead of
   36 kohm, so the cascode gates sat too low. They are now 17 um with three bends.

Static phase error of 59 ps
   The pair up and upb was skewed by 32 ps, because the pass-gate path of the detector's output stage was faster
   than its inverter path. The stages were resized.

Static phase error of 30 ps with single steering devices
   With one device per steering switch, the up pair and the down pair switched at different gate levels. Both are now
   transmission gates, and a small cross-coupled pair keeps each true and complement output crossing together. The
   error at tt is now about 5 ps in the detector and pump bench.

Mid tap moved while hold was high
   The switches of the strong divider legs moved the tap by -4.9 mV during precharge. The PMOS leg switch was widened
   to 7 um so both legs match in resistance.

vctrl stepped when hold opened
   Releasing hold stepped vctrl by -2.3 mV (about 115 ps of line delay) through the NMOS switch's charge injection.
   The PMOS hold device is now 12 um at 0.5 um length, so its injection cancels the NMOS's.

Precharge against divider power
   Divider legs of 50 kohm keep the divider within its 15 uW after release but give a precharge time constant near
   70 ns, over the 40 ns allowed. Two 10 kohm legs are switched in only while hold is high.

Loop gain too low
   With a 20 uA pump the kick ratio at tt came out at 1.08 (row maximum 0.9) and at 0.94 with 60 uA. The line's delay
   gain at lock is only 13 to 25 ns/V, because the wide starve devices leave most of each cell's delay to the core
   devices and bank loads, and the starve gates put 4.9 pF on vctrl. The pump current was raised to 150 uA, which
   gave a kick ratio of 0.67 in the lock deck at tt, at a cost of about 130 uW. A cell with narrower starve devices,
   higher delay gain and less gate capacitance is the better fix.

Switched pump raised the kick ratio at slow_cold
   A pump switched at its rails, with no current between pulses, decoupled bias gates, dummy detector loads and a
   reference taken from vctrl through a degenerated long nmos (45 units), was cut and reviewed. It met the static
   phase error in all eight mismatch samples of the model bench (-5.5 to 13.2 ps), the DNL in all eight (0.142 to
   0.192 LSB), a precharge residual of -4 to -9 mV at the corners and crossings, and g of 0.266 to 0.564 from the
   measured Kd, Icp and C of its loop-gain bench, and it cut the idle power at tt from 830 to 668 uW. In the whole
   circuit the kick ratio did not follow that g: 0.806 at tt and, in the lock deck with the extracted line, 0.961 at
   slow_cold against the row's 0.9 (run Z). The second cycle after the kick corrects about 19 ps at tt where the
   measured vctrl step and Kd predict 49 ps, so the loop responds later than the bench's first-order g. Its bias
   decoupling also took about 3900 um2 of cap_cmim.

   Two causes were then found (runs AC and AD). The line passes only part of a control step to the wave that leaves
   with it, because vp follows vctrl through the replica's pole: a -4 mV step ending as refd leaves moved the first
   wave by 0.86 of its settled change at slow_cold and 0.79 at tt, and the next wave by all of it. And the
   rail-switched pump's charge is not proportional to the phase: with the detector's reset of about 200 ps the
   sources are still turning on when the pulses end, so near lock the charge per period grows with the phase 1.4
   times faster (45 units) and 1.7 times faster (68 units) than over 150 ps. The pump's bias is not the slow lag: a
   4 mV step of a held control moved its net charge at zero phase by 0.3 fC a period. With a share a of each
   correction in the first wave, a loop of gain g gives a kick ratio of about 1/a - a g, so the row needs g near
   0.5 at the slow corners, while the higher gain near lock sets how the loop rings.

   Three attempts followed (runs AE to AG), none built. At 68 units the kick ratio was 0.787 at slow_cold, 0.437 at
   tt and 0.912 at slow_hot, but the waves after the kick overshot by a quarter to a half of the first correction,
   and at fast_wcs the phase error alternated by about 30 ps from wave to wave before the kick; 90 units set up a
   limit cycle at tt. Without the output cascodes, whose source node held back most of a short up pulse's charge by
   1 to 4 ns, 68 units gave 0.747 at slow_cold, 0.363 at tt and 0.826 at slow_hot, with the same ringing. With the
   detector's reset delay inverter at l = 1 um, the uncascoded pump's charge became proportional to the phase
   (0.263 fC/ps over 20 ps and 0.254 over 150 ps at tt) and the waves no longer rang at the three points run, but then g was too low at the slow corners: 0.920 at slow_cold and
   1.012 at slow_hot, with 0.744 at fast_hot_low. A linear pump needs about 1.6 times more gain at slow_hot, and
   with the spread of 1.8 between fast_hot_low and slow_hot that puts fast_hot_low near the ringing again. The
   uncascoded 68 units were then run at the remaining corner and crossings (runs AI and AJ). The kick ratio held at
   all nine points (0.218 to 0.826) and the tdc bench met every row but power at the three corners (703.9 uW at tt),
   but at fast_cold_high and fast_wcs the loop sat in a two-wave cycle before the kick, its phase error alternating
   over 64 and 46 ps peak to peak, so that pump was not built either. The fix
   left is a faster vp, so that a rises, together with a pump current that follows the line's delay gain more
   closely over the corners. Doubling the replica's devices raised a at tt only from 0.79 to 0.85 (run AH), for
   about 118 uW more, so the replica's current is not the way to it.

   A fourth cut (run AP, not built) took both fixes. A lead network on vctrl (two 1.9 pF cap_cmim behind a 2.1k
   rppd) lets each pump charge land first on the starve gates and spread into the capacitors over about 5 ns,
   which raised a to 0.90 at slow_hot and 0.94 to 1.0 elsewhere; an nmos in place of the resistor was about five
   times more resistive at the slow corners and made slow_hot worse (0.854). The pump's reference, a long nmos
   gated by vctrl over 32.8k, was lifted by 215k from vdd, so that its current grows faster than the overdrive;
   100 uncascoded units with the longer reset gave a kick ratio of 0.453 (tt), 0.741 (slow_cold), 0.764
   (slow_hot), 0.434 (fast_hot), 0.398 (fast_cold_high) and 0.358 (fast_wcs), within the 0.9 row everywhere, with
   no wave-to-wave cycle (at most 7.7 ps of drift over the five waves before the kick) and 45 uA from the pump's
   supply at tt. It missed the review's 0.75 at slow_hot, and its gain spread over the corners was 2.72 against
   the band's 2.4. slow_cold and slow_hot lock at nearly the same vctrl (0.610 and 0.622 V) but slow_hot needs
   about 1.6 times the current, so no reference set by vctrl alone serves both. The lead capacitors also slowed
   the precharge (residual -19 to -31 mV, and the pump's bias 86 mV from its final value at 360 ns at slow_cold),
   the up and down currents differed by 10.7% at tt (17.5 ps of static phase error without mismatch), and the pump
   grew from about 2100 to 17100 um2. It was run as a closed loop of the extracted line, detector and pump alone,
   never in mismatch samples or in the tdc bench, and was not reviewed.

Bias start-up of the switched pump
   Charged from its 6 uA reference alone, the switched pump's bias decoupling was still 374 mV from its final
   value at the release at slow_cold. A copy of both references eight times wider, linked while hold is high,
   fixed it. Gated by vctrl, that copy's sense device then stepped vctrl by -67 mV when hold fell; gated by the mid
   tap and switched off by hold, the step was 0.3 mV.

Delay line
----------

Rise and fall pulled apart on long loads
   With the PMOS heads at the same ratio as the NMOS feet, the short heads gave about 20% less current in the cell than
   in the replica diode. Rise and fall then differed by 20% at code 7, and the line dropped pulses at tt. The heads
   are now 1.4 times wider than that ratio, which brings rise and fall within 3% at tt (13% at slow_cold, code 7).

Bank step not following the capacitor
   About 20 ps per cell of each code step came from the switch itself, so the unit cap_cmim was cut to 1.8 um.

Operating point stalled at slow_cold
   The bank's load nodes float while their switches are off, and the block bench's operating point stalled. The block
   bench sets rshunt. The tdc bench starts from a supply ramp and is not affected.

Slow vref start-up
   The self-biased replica that gives vref took more than 350 ns to settle at slow_cold. It was made stronger once,
   and the registers first use vref over 500 ns after the supply ramp.

Line 1.8 times slower once drawn
   The first drawn cell carried about 10 fF of wiring on mid, whose Metal2 track ran most of the cell's height 0.23 um
   from the foot and head tracks, and about 4 fF on the tap, against some 8 fF of devices. The extracted line kept
   code 0 at 0.87 periods at tt, and with such loads added to the schematic code 0 took 1.8 periods at slow_cold,
   against the 1.25 allowed. The rows were rearranged so that mid runs 10.8 um with 0.8 um to each neighbour
   (6.35 fF), and the feet, heads and core were widened (6 to 12 um, 8.4 to 14 um, 1.2/0.6 to 2.4/1.2 um) until the
   core no longer shared the edge with the starve devices. The wiring dilutes each bank step, so the unit grew from
   1.8 to 2.4 um. At ff, 1.32 V and -10 C, a crossing that the corners leave out and where the mid tap is fastest,
   code 7 then gave 0.69 periods against the 0.75 allowed, and the unit grew again to 2.8 um, which keeps the largest
   step of the code under 1.28.

Bubble from pulling rise and fall apart
   With the heads at 14 um, 1.17 times the feet's ratio to the replica, the tap's high time grew by 3.5 LSB from tap
   1 to tap 32 at tt, and a trailing-edge snapshot read three taps high in the low half of the period. The bank
   loads mid alone, so any difference between head and foot current turns into a difference between rise and fall.
   The heads went back to 1.4 times that ratio (16.8 um), and the replica grew to 5 um so that the larger load on vp
   keeps its pole.
   Even so the growth ran from +627 ps (tt, code 4) to -271 ps (fast_hot, code 7) on the drawn line, and a snapshot
   bubbled at tt, because the ratio of head to foot current moves over the corners while the bank's load sat on mid
   alone. The bank is now split equally between mid and the tap, and a 1.7 um trim capacitor on mid makes up for the
   registers and the wire that the tap carries. On the extracted line the growth stays within 70 ps at every corner
   and crossing.

Second stage scaled in place of the trim
   A second stage with heads, feet and core 1.25 or 1.4 times the first, and the tap's half of the bank scaled
   alike, would balance the nodes without adding capacitance. In the trim bench on the schematic with estimated
   wiring it gave a growth of -1.9 ns at tt (1.25 times), and no edge reached fbk in the delay measure at
   slow_cold. It was dropped without finding the cause, and the fixed trim on mid was kept.

Power of the drawn line
   The wider cell that keeps code 0 under 1.25 periods at slow_cold on the drawn line runs at tt with code 4 of
   12 fF units on every mid node, and the idle power at tt rose from 568 uW (first cut, schematic) to 859 uW (run F
   of the README's results). The power row stays open. With the split bank the search keeps code 2 at tt, and the
   idle power is 830 uW (run K): the pump steers 150 uA from the supply through the mid tap all the time (180 uW),
   the replica draws 98 uA (118 uW), and the rest, about 530 uW by difference, is mostly the line switching near
   100 fF a cell at 100 MHz (an estimate from these figures, not a separate run). Meeting
   600 uW needs a pump near 50 uA with a loop capacitance several times smaller, which the long feet (l = 1 um,
   9.6 pF of gates) do not allow; see the attempts under loop power and gain. A run of the extracted line alone at
   the tt lock (vctrl 0.563 V, code 2, each tap with its two register inputs and its run, run Q) drew 482 uA, or
   579 uW, with the replica's 98 uA in it. That leaves 21 uW of the 600 for the pump, its bias, the mid-tap divider,
   the reference buffer, the detector and the logic. The line's share follows from the capacitance that code 0
   carries at slow_cold, because the search keeps a line of about one period at the mid tap at every corner and the
   feet pass about 2.2 times more current at tt than at slow_cold there. Meeting the row needs both a pump that
   draws no current between its pulses and about a third less capacitance on every line node, which means a new
   cell and a new drawing.

Lower-capacitance cell short of its budget
   A cell with a 2/1 um core, 0.15 um bank switch units, smaller bank plates, a 3.8 um replica and a vref boost
   while hold is high was cut and drawn (DRC and LVS clean). It switches 48.5 fF a cell at code 0 at slow_cold,
   against 53.9 before and the 36 fF budget: the drawn wiring (8.3 fF on the tap and 8.1 fF on mid), the tap's run
   to the banks (5.2 fF), its two register inputs (2.6 fF) and the trim (4.6 fF) leave about 20 fF for every device
   of both nodes. Cores smaller than 2/1 um share the edge with the starve devices, and code 0 then took 1.32 to
   1.55 periods at slow_cold. The smaller core also lowered the delay gain by about a fifth, so with the present
   pump the kick ratio rose to 0.776 at tt, and with the switched pump to 1.088 at slow_cold (lock deck, run AA). It saved
   about 60 uW at tt and is not built into the macro. A second stage ratioed to the first in place of the trim was
   dropped after its review (C1 to C4 in the design review).

Search logic
------------

Locked power of 40 uW
   The plan gave the search logic 5 uW once its clock is gated after lock. The stock flow's power report of the
   routed netlist, with the activity of a gate-level run in the locked state, gives 39.8 uW at the typical corner.
   Most of it is the two clock trees, which the reference and refd keep toggling: fourteen buf_1, eight of them
   delay buffers that balance the clock gate's branch, at about 1.6 uW each, and the gate's latch (4.6 uW). A
   second latch gate on refd that stopped the two trial sample flops after lock left the total at 39.8 uW, since the
   new latch and its tree cost what the flops saved, and it was not kept. Both clocks now stop at their roots in
   the kit's clock-gate cell (sg13g2_lgcp_1), the trial gate's enable moving on the falling reference edge, so
   nothing behind either gate toggles in lock. The flow then gives 6.9 uW (run X of the README), most of it the
   two gates' own clock pins, the clock's input buffer and the first trial flop, whose data input still follows fbk.

Hit registers and hit driver
----------------------------

Plain StrongARM too slow and state dependent
   A plain StrongARM with vref at vdd/2 took about 1 ns to resolve 1 mV at tt, and its NAND latch loaded the two
   outputs differently with the stored state, so +1 mV and -1 mV both read 0. A delayed internal clock now grounds
   both side nodes, the outputs go through inverters, and the latch is a NOR latch.

Decode errors past 1 LSB from the register's aperture
   In the first whole-macro run every hit erred on the positive side, by up to 1.06 LSB, because the register sampled
   its tap about 180 ps (0.57 LSB) after its clock, while the known delay is taken at the clock. The pair integrates
   until the internal late clock grounds the side nodes, and late came 200 ps after clk. With a faster late the
   aperture is about 80 ps at tt, and 1 mV still resolves in 1.31 ns at slow_cold.

Input offset far over its budget
   The offset bench gave 69 mV sigma over eight seeds at tt (23 ps, 0.074 LSB), against the plan's 5 mV. Most of
   it comes from the latch and bypass devices, not the input pair, because the short integration window that keeps
   the aperture under 94 ps leaves little gain ahead of the latch. With the first sizes the sigma was 53 mV.

Spines 63 ps apart
   The complement branch's transmission gate was wired with gate and source swapped. With the kit's pin order
   (d g s b) the spines differ by under 2 ps.

Slow vp pole at slow_cold
   With a 39 uA replica the vp node's pole was about 4 ns at slow_cold. Half of every cell's delay follows vctrl only
   through vp, so the second cycle after a reference kick moved as much as the first (kick ratio 1.00 against 0.9).
   The replica was doubled, which gave 0.70 in the lock deck at slow_cold.

Unprecharged register failing at slow_cold
   A register whose side nodes are not precharged, with larger pair, latch and bypass devices, gave 25.7 mV sigma
   of input offset over eight seeds at tt and no wrong decision in a bench of both banks at tt, and every tdc row at
   tt held. At slow_cold the same bank bench gave 32 wrong decisions of 384 in one sample, and the whole circuit
   (run AB) decoded a hit 15.7 LSB off with one coarse error, so the register is not built. Its side nodes float and
   creep towards vdd while the clock is low, and the fault at slow_cold was not traced further.

Unprecharged side nodes remembered the tap's history
   While the clock was low, a high tap joined the register's floating side node through its input device to the
   tail, which the last evaluation had left near ground. The side node stayed low after the tap fell, so at slow_cold,
   where vref sits near the nmos threshold, registers whose tap was at 0 V read 1: in run AB the registers of taps 9
   to 23 read 1 in the first hit, 15.7 LSB off with a wrong cycle count. A pmos gated by the clock that joins the two
   side nodes during reset fixed the tdc bench at the three corners (worst hit error 0.792, 0.555 and 0.539 LSB, run
   AK) and a hand deck of taps crossing vref 0.15 to 4.85 ns before the clock. It costs about 10 ps of sampling
   instant at slow_cold and raises the input offset from 25.7 to 40.3 mV sigma over eight seeds, likely because the
   side nodes no longer settle a threshold below the latch outputs, which cancelled most of the latch's mismatch
   (not checked by a run). Its review found that the bank bench at slow_cold, which had given 32 wrong decisions,
   was not rerun with it. Rerun over eight seeds (run AL), it gave no wrong decision at tt and fast_hot and 28 to 57
   at slow_cold, against 8 to 22 at tt and 60 to 113 at slow_cold for the precharged register that the macro had, so
   the equalizer was built. Its miss at slow_cold is open (next note).

Register misreads under mismatch at slow_cold
   With the equalizer, between 9 and 19 of the 64 registers of a bank bench sample at slow_cold read the same value
   whatever their tap (run AL), and the offset bench there gave 88.3 and 82.8 mV in two seeds and more than 250 mV in
   three of eight. The same bench without mismatch reads every register right. Shifting one device's gate at a time
   (run AQ) found the cause. At slow_cold the pair carries about 2 uA a side against 16 uA at tt, so when late fires
   66 ps after the clock the outputs differ by only about 0.3 times the input, and the grounding devices then pull
   both side nodes down at full gate drive. An offset moved by 4.2 mV per mV of shift on a grounding device and 6.3
   mV per mV on a latch nmos, against 1.0 on the input pair. Weaker grounding devices brought the offsets in but put
   the sampling instant at 101 to 211 ps, past the 94 ps target. The register now integrates the pair's difference on
   precharged nodes of its own (prein, preref) until late_b falls, and those nodes drive a latch input pair with one
   common tail on late. At tt the offset then moves 0.44 mV per mV of shift on that pair and 0.18 on a latch nmos, so
   the input pair sets the offset, and it took the area that the freed tap load allowed. Over seeds 1 to 8 the bank
   bench gave 0 wrong decisions at tt and fast_hot and 2 to 11 at slow_cold in the six seeds that ran, and the offset
   27.5 mV sigma at tt (run AQ).

Preamplifier nodes collapsing
   In the first preamplifier the latch pair's sources sat on a swinging tail under a stop device, and prein and
   preref fell to 0.24 V at fast_hot, which starved the latch. The stop device now sits at the top of the stack and
   the window is short. A window one inverter longer (late_b's nmos at 0.5/0.5 um) put the sampling instant at 102 ps
   at slow_cold. Precharging the tail high left the window empty, and a stop below the tail let the floating nodes
   integrate on after it (122 ps). Floating side nodes kept the last decision's imbalance, and the register
   alternated with a constant tap, so the side nodes are precharged again.

Preamplifier window after a long idle
   After a long idle the tail sits a threshold below the higher of tap and vref, and at slow_cold the stack does not
   pull it below the pair's turn-on before late_b falls, so the pair barely conducts and the latch's mismatch
   decides. Most of the remaining wrong decisions at slow_cold are on the leading bank's first hit, which starts from
   the operating point (run AQ). A narrower late_b nmos (1 um) cut them from 16 to 33 a sample to 2 to 11. Open: a
   stop timed by the preamplifier's own fall, instead of an inverter delay, is the fix left. Two slow_cold bank decks
   did not find their operating point directly, because prein, preref and the tail float at DC in the held bank, and
   the clock-high input load at fast_hot rose from 1.63 to 1.79 fF.
   The whole circuit shows it at tt in mismatch: in sample 3 the first leading snapshot after the bank's 110 ns idle
   read high a tap that had fallen 3.6 ns before its clock (run AU).

Drawn line
----------

TopMetal1 notches with a larger unit
   With the 2.4 um bank unit the kit's capacitor cell draws its top plate 0.06 um beyond the MIM, one grid step more
   than the strip that joins a bit's units, and DRC found 0.01 um notches between units. The strip now takes its rim
   from the kit cell.

Ground vias off the decoupling plate
   When the cell grew taller, the column of Via4 that ties the ground rail to the Metal5 plates ran below the vref
   decoupling's bottom plate and broke the Metal5 enclosure rule. The column now starts on that plate.

Benches and co-simulation
-------------------------

Kick before the flag's cycles ended
   Moving the reference kick to 931 ns to shorten the lock deck put it inside the eight cycles after the flag, which
   rises at 871 ns (831 ns after en), so the kick ratio was not measured and the tap timing took the kick in. The kick
   is now at 971 ns.

Precharge residual read on the release step
   The residual compared vctrl with the mid tap at the instant hold falls, where the tap steps by some 35 mV, so it
   read 1.2, -15.2 and 16.3 mV at tt, slow_cold and fast_hot. The tap is now read 0.5 ns before the release.

Conversion deck stopped at a register's decision
   With the register's skewed late clock the conversion deck stopped on 'timestep too small' at a register's decision
   instant, at tt and at fast_hot. The deck's largest step is now 20 ps instead of 50 ps; reltol 1e-4 also ran
   through but took over 25 CPU minutes for the deck alone. With the split bank it stopped again at fast_hot, at
   131.157 ns, where a hit on the leading bank lands on a tap crossing. A larger itl4 (50, 200) and gmin 1e-11 stopped
   at the same instant. The same deck with every hit 1 ps later ran through, and so did method=trap; the two agreed
   within 0.02 LSB on the worst error and 2 uW on power (runs outside CI, on the waveforms of run K's lock deck). A
   second run with every hit 1 ps later after such a stop gave the figures of run N at fast_hot, but signoff voids
   a run in which ngspice stopped (run O failed on it), so every hit is now placed 1 ps after its plan from the
   start, which is the deck that that second run simulated at fast_hot.

vref drifting in the conversion deck
   The conversion deck took vref from the lock deck at the flag, where at slow_cold it still settles (-12 mV from
   its final value), and vref drifted 5.5 mV by the idle window, past the 5 mV that the deck's start check allows.
   vref is now taken from the end of the lock deck.

tdc bench over its 30 CPU minutes
   On the extracted line the bench took 31.7 to 32.4 CPU minutes a corner (run F of the README's results), against
   30. The line adds some 4,600 coupling capacitors, and the conversion deck with its 20 ps step bound took 17 CPU
   minutes at tt, against 13.5 with a 50 ps bound before the register and the cell changed. A shorter idle window
   (four periods) and a kick one period after the flag's cycles did not win it back. With the split bank the bench
   took 29.7 minutes at tt with the idle window opening at 40 ns (run K). The window now opens at 30 ns, but the hits
   had to wait until 110 ns for the conversion deck's loop to settle, and at fast_hot the conversion deck stops once
   and runs again with later hits, so run N took 33.6 (tt), 32.7 (slow_cold) and 47.4 (fast_hot) minutes. This
   stays open.

Trim search stopped at slow_cold on the extracted line
   Three faults showed on the first extracted run. The operating point did not converge at slow_cold, because the
   bank's load nodes behind off switches float at -10 C, so the deck sets 100 Gohm shunts. The first trial's sample
   instant fell after the end of its window when refd came 1 ns after the reference edge, so the window now runs
   3 ns past the period. At fast_hot the secant search reached its target exactly, and the next step divided by the
   zero difference of two equal delays, so a converged step now keeps its control.

Hit clusters off the tap crossings
   The lock deck first loaded each tap with grounded input devices, unlike the registers, and the hit clusters placed
   from its tap times landed 18 to 44 ps after their crossings at tt. The taps now carry the registers' own idle
   input network, and the clusters are placed from the eight cycles after the flag, when the loop no longer moves
   the line after the reference kick. On the extracted first-cut line at tt five hits landed within 5 ps of a
   crossing.
   With the split bank and the trailing registers' clock-high network, only two hits landed within 5 ps at
   slow_cold (run K). The conversion deck's loop settles to a control about 6 mV below the lock deck's there (2 mV
   at tt), so its far taps lagged the lock deck's by 79 ps at 61 ns, 22 ps at 121 ns and about 10 ps once settled
   near 200 ns. The cause of the difference between the decks was not found. The hits now start at 110 ns, and the
   clusters hold seven hits from 18 ps before to 18 ps after their crossings.

Conversion phase started 330 ps off lock
   The conversion phase first started from a supply ramp with vctrl set to the lock phase's value. While the supply
   was low, the pump's steering gates drained vctrl by 38 mV, and the loop was still 330 ps off when the idle window
   began. The phase now starts from an operating point at full supply with vctrl and vref held at the lock phase's
   values, and vctrl then moves by under 2 mV in 60 ns.

d_cosim bit order
   The search logic never left reset in the first co-simulation, because d_cosim connects the first node of each
   vector to the leftmost (most significant) bit of a port declared [N:0]. The wrapper now declares its vectors
   [0:N].

Locked wrapper released at time 0
   The conversion phase's wrapper left its locked state at once, because Icarus starts en unknown and the first step
   to 0 counted as a falling edge. The wrapper now waits for en to have been high.

Transient run twice
   A deck with a .tran card and a run command in its .control block ran the whole transient twice in batch mode. The
   tdc decks now start the analysis from .control only, with its times set there.

Timestep too small
   The pump bench stopped when hold fell. The benches use method=gear (with reltol=1e-4 in the block benches).

Bank bench stopped during the supply ramp
   The bank bench held every tap at its level from t = 0 while the supply ramped over 1 ns, so the taps sat above
   the supply and some mismatch samples stopped on 'timestep too small' near 0.3 to 0.6 ns (run AL). The supply
   is now at its level from the operating point on.

Model and planted faults
------------------------

DNL over the limit in half of the mismatch samples
   The model bench's eight mismatch samples at tt (run T) gave a DNL of 0.70 to 0.76 LSB in samples 2, 3, 6 and 8,
   always in the bin across the wrap, against 0.5. Their loop runs locked 200 ps or more away from the nominal phase
   (-523 to -82 ps against about -312 ps, one cell). The pump's sources never switch off, and their idle current
   flows into the mid-tap divider, so an up and down mismatch of a few percent moves the divider's node by the
   mismatch current times its 25 kohm, to 0.79 V against a vctrl of 0.57 V in sample 2. At each steering event the
   source's drain node, which sat at that level, shares its charge with vctrl, and the loop settles where the pulse width cancels it, about
   33 fC or 220 ps of a 150 uA pump. No circuit change has been tried yet. Holding the idle branch at vctrl with a
   buffer, or a pump with no idle current, would remove the cause. In the tdc bench's mismatch sample 2 at tt the
   loop stood 188.6 ps off at the flag, with a kick ratio of 0.950, and vctrl moved 6.0 mV before the conversion
   deck's idle window (run AU, extracted); that sample's pump and divider were not probed, so this cause is the first
   suspect there, not a finding.

Cell sizing slip drawn in the layout alone
   The first planted slip drew one cell's heads at a quarter of their width in the layout only. The line then failed
   LVS, and signoff extracts only a matching layout, so the model could never run on it and the fault would have
   been a crash, not a catch. The slip is now a copy of the cell in the schematic and the drawing alike, which
   matches, and the model's INL at tt reads 1.065 LSB with it (a hand run of the model on the slipped, extracted
   line), against 0.118 without.

Model bench CPU
   A run of the model bench takes 3.5 to 4.2 CPU minutes (run T), over the 3 minutes aimed at, of which the core
   deck (search, two secant runs and the loop) takes 150 to 190 s. A 20 ps step in place of 50 ps moved DNL by
   0.004 LSB and took 6.1 minutes, so the coarser step was kept.

Review targets not reached
--------------------------

Loop power and gain
   The review asked for a pump of at most 50 uA, idle power of at most 480 uW at tt and a kick ratio of at most 0.72.
   First, a pump of 45 uA with 5.5 um feet, 8.3 um heads, a 2/1 um core and a 0.22 pF filter locked at tt with a kick
   ratio of 0.70 on the schematic, but the delay gain did not rise and the precharge residual grew to +67 mV, so it
   was dropped. Second, the sizes for the drawn line (12 um feet, 14 um heads, 4 um replica) gave kick ratios of
   0.74 (tt), 0.88 (slow_cold) and 0.27 (fast_hot) with the 150 uA pump and 864 uW idle at tt. Third, 16.8 um heads
   with a 5 um replica gave 0.67 (tt) and 0.83 (slow_cold). The kit's current per um at the mid tap spreads 3.4
   times from slow_cold to fast_hot at l = 1 um and 7.8 times at l = 0.25 um, so short starve devices in moderate
   inversion would need a wider bank and more switched capacitance, and the drawn wiring forced wider feet.

Worst hit error of 0.8 LSB
   The register's late clock was skewed, which moved its sampling instant from 62 to 45 ps after its clock at tt and
   from 103 to 67 ps at slow_cold. A 1 um bypass device sampled 5 to 10 ps sooner but raised the input offset by a
   third and was not kept. The worst error at slow_cold was 0.83 LSB on the drawn line before the bank unit grew to
   2.8 um. With the split bank it is 0.795 LSB there (runs N and O), which meets the target by 0.005 LSB.

Precharge residual of 5 mV
   With the residual read before the release step, vctrl starts the first trial 34 mV (tt) and 52 mV (slow_cold)
   below the mid tap, and the precharge bench, now read against the settled tap, gives 20 to 59 mV over the corners
   and crossings. The 45 uA pump of the first attempt above made it +67 mV. No circuit change has been tried for
   it with the drawn line's 9.6 pF on vctrl.

vref within 5 mV at the flag
   vref is 12.5 mV from its final value at the flag at slow_cold. A vref copy with a stronger head and foot settled
   only about 980 ns after the supply ramp in its block bench and was dropped.
