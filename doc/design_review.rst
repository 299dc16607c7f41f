Design review
=============

The plan was reviewed before design work by reading concrete cases through it. Each finding below was fixed in the
plan before any circuit was drawn, and no limit of the specification was eased. The last column names what covers the
case in this project now. Where that part is not built yet, the case stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trial launch passed a search flop, a kit buffer and the mux, and tap 32 met a flop's setup time, so a trial
       judged the delay against about T less 0.5 to 1 ns. With a 1.33 code step, slow_cold kept code 0 at about 0.7 T.
     - high
     - A trial launches the reference's own edge along the run-mode path (run opens the mux in the low half-period and
       launch holds the input high), and the first trial flop samples fbk on a buffered refd. Each code step is at
       most 1.28.
     - tdc.delay_mid_periods at every corner, and logic.failures (the logic bench decides every bank bit both ways,
       with line delays just under and just over one period).
   * - 2
     - At slow_cold the hold transmission gate stalls vctrl near 0.43 V from a discharged filter, so code 0 runs at
       about 1.7 T and the loop settles at two periods.
     - high
     - Long-channel hold switch, and precharge must end within 5 mV of the mid tap at slow_cold from 0 V in 20 cycles.
     - tdc prints precharge_residual_mv; tdc.delay_mid_periods.
   * - 3
     - With the divider off after release, its node went to a rail and the open hold switch leaked about 15 nA/um at
       85 C, tens of ps of phase error at fast_hot.
     - high
     - The divider stays on, so its node stays at vdd/2 and the open switch leaks at most 1 nA.
     - tdc.phase_error_ps at fast_hot.
   * - 4
     - The detector compared the mux's sharp refd edge with tap 32's starved edge, so the loop settled 30 to 58 ps off.
     - high
     - Both detector inputs come from identical starved cells with identical loads (cell 0' gives refd, cell 33 gives
       fbk).
     - tdc.phase_error_ps at every corner.
   * - 5
     - Tap 32 alone drove the detector and the search flop, so the last bin widened by 0.17 to 0.33 LSB.
     - medium
     - fbk and the search's last input come from cell 33, so tap 32 is loaded like every tap.
     - model.dnl_lsb and model.mid_tap_error_lsb. The wrap bin is the one that misses the DNL limit in four mismatch
       samples, for another cause (the pump's idle current; it is among the open items).
   * - 6
     - The error was taken against the continuous delay over T/32 while the decoder gives a floor, so a perfect
       converter erred by 0 to -1 LSB.
     - high
     - The error is the code plus one half, less the known delay in LSB, read circularly.
     - tdc.max_error_lsb; the decoder tests of lector.measure.
   * - 7
     - A firing StrongARM draws 2 to 3 fC from its tap, a 70 to 100 mV dip that moves the edge by 20 to 30 ps.
     - medium
     - At most 10 ps of edge shift per firing, met inside the register.
     - The hit register's block bench prints the edge shift; tdc hits on both edges.
   * - 8
     - A phase error taken from tap 32 to the next tap 0 jumps by a period when tap 32 is late.
     - medium
     - The wrap-around bin less the mean bin, signed and folded to half a period, averaged over 8 cycles.
     - tdc.phase_error_ps; the late-edge test of lector.measure.
   * - 9
     - A longer reference period is an impulse, so counting the long cycle gave -g and the wrapped error gave ratios
       near 31.
     - medium
     - The ratio of the error changes in the second and first cycles after the long period, each against the error
       before the kick.
     - tdc.kick_ratio; the first-order sequence test of lector.measure.
   * - 10
     - After lock the search stopped its clock, so a fall of en never passed its synchronizer.
     - medium
     - en clears the search asynchronously, synchronizer and clock gate included, and is released synchronously.
     - tdc ends with en falling and prints release_errors (a row of the project's own). The logic bench toggles en
       in the precharge, a trial, the settle count and after lock (logic.failures), and the reset test reads every
       output after en falls from every phase (logic.unknown_outputs).
   * - 11
     - Seven whole-circuit runs of 25 minutes or more and seventeen model runs exceed the CI budget.
     - high
     - One whole-circuit bench per corner gives every transistor figure, CPU time is measured first, and a two-phase
       bench is the fallback.
     - The fallback is built (the tdc bench of the README), and each run prints cpu_minutes, 49 to 58 minutes per
       corner against the 40 planned.
   * - 12
     - The PMOS bias node carried 68 long PMOS gates from a 20 uA diode, a 70 ns pole inside the loop.
     - high
     - Short PMOS starve devices gated by vp from the replica, whose pole is at most T/2.
     - tdc.kick_ratio and tdc.phase_error_ps at every corner.
   * - 13
     - The loop gain left out the NMOS starve gates on vctrl, so g fell to about 0.11.
     - medium
     - C counts the starve gates and wiring, and g lies between 0.25 and 0.6.
     - tdc.flag_time_ns, tdc.phase_error_ps and tdc.kick_ratio at every corner.
   * - 14
     - With cell 0' fed from the line input, a trial's input is one step, so refd had no next edge to sample on.
     - high
     - Cell 0' is fed through a dummy of the input mux that always passes refo.
     - tdc.delay_mid_periods, and the logic bench's trials (logic.failures).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Code 0 starts when tap 32 rises, about one receiver and mux delay after the reference pin's edge, and the hit
       reaches the bank after the hit driver's delay. A hit shortly after a reference edge decodes as 31 while a
       counter on the reference already reads the new cycle, so the timestamp is one period late for a few percent
       of hits, and no row sees it because codes are read circularly.
     - high
     - The chip latches its cycle count on both reference edges. The datasheet states code 0's offset from the
       reference pin and the hit driver's delay at each corner, and from them the phase of each code. A hit whose
       phase lies in the middle half of the period takes the count latched on the rising edge, and any other takes
       the count latched on the falling edge.
     - tdc prints code0_offset_ps and the hit clock delays, and coarse_errors (a row of the project's own, coarse_select)
       over hits that include a cluster across the wrap.

Findings of the review of the first cut
---------------------------------------

The first cut, with every block on schematics, was read as a design review together with its runs. The repairs below
were made before and while the line was drawn. Where a target of the fix is not reached, the README's results give the
best figure and doc/failures.rst the attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tdc bench took 49 to 58 CPU minutes a corner, so a 2-core CI machine running two corners at a time would
       need about 116 minutes for it alone, against CI's 120-minute limit.
     - high
     - ``set xtrtol=7`` keeps the analog trtol under co-simulation (checked once against trtol 1 on a whole tt run),
       the conversion deck packs its hits and keeps a four-period idle window, and the lock deck kicks the reference
       one period after the flag's eight cycles. Target: 30 CPU minutes a corner on the extracted line, 200 for CI.
     - tdc prints cpu_minutes at every corner; the README records the whole of ``time bash .ci/run``.
   * - R2
     - Idle power at tt was 568 uW against 600 with the pump steering 150 uA, because the line's delay gain was only
       13 to 25 ns/V on 4.9 pF of starve gates, and extraction adds capacitance to every cell.
     - high
     - Not reached. A cell with short starve devices in moderate inversion loses the corner range that the long
       devices give (the kit's current per um at the mid tap spreads 3.4 times from slow_cold to fast_hot at
       l = 1 um and 7.8 times at l = 0.25 um), and the drawn wiring forced wider feet. Targets (Icp 50 uA, idle
       480 uW, kick ratio 0.72) stand as unmet targets with their attempts.
     - tdc.idle_power_uw, power_without_logic_uw and kick_ratio at every corner.
   * - R3
     - The register sampled its tap about 80 ps after its clock at tt and 150 ps at slow_cold, and the worst hit
       error at slow_cold was 0.96 LSB.
     - high
     - The late clock's inverters are skewed so that late rises about 40 ps after clk, which moves the sampling
       instant to about 43 ps at tt and 62 ps at slow_cold (block bench). Target: worst error 0.8 LSB.
     - aperture_ps of the register's block bench; tdc.max_error_lsb at every corner.
   * - R4
     - The lock deck loaded each tap with grounded input devices, so the hit clusters landed 18 to 44 ps from their
       crossings.
     - medium
     - The lock deck's taps carry the registers' own idle input network, generated from the register's netlist, and
       the clusters are placed from the eight cycles after the flag.
     - The project's row hits_near_taps (at least 4) at every corner.
   * - R5
     - The mid tap fell and settled about 300 ns after the supply ramp while the pump's bias slewed, and the residual
       was taken against the moving tap.
     - medium
     - The residual is now vctrl as the first trial starts less the mid tap at the release. Target: 5 mV at every
       corner.
     - tdc.precharge_residual_mv at every corner; benches/precharge.sp over eight seeds.
   * - R6
     - The register's input offset was estimated at 19 mV sigma and never simulated.
     - medium
     - The offset bench finds each register's decision point and gives it in mV, ps and LSB.
     - benches/hitreg_offset.sp through ``python3 -m lector.offset``, eight seeds at tt (``make mismatch``).
   * - R7
     - vref was still 35 mV from its final value 350 ns after the supply ramp at tt.
     - medium
     - The lock deck prints vref's distance from its final value at the flag. Target: 5 mV at every corner.
     - tdc.vref_at_flag_mv at every corner.
   * - R8
     - A failed operating point silently became a transient one in the conversion deck.
     - medium
     - The conversion deck fails when its log shows a fallback or a failed stepping method, and checks vctrl, vref,
       the code and every tap running before the idle window ends.
     - tests/test_measure.py on tests/cases/op_fallback.log and op_clean.log; tdc at every corner.
   * - R9
     - ``make test`` stopped at 'No module named pytest' in a fresh clone.
     - medium
     - Every make target installs the packages that it uses (``make setup``), and CI sets up through make.
     - .ci/run
   * - R10
     - The tdc bench stopped its own decks on wall-clock limits.
     - medium
     - The decks carry no wall-clock limit. Signoff's bench minutes is the one time-out.
     - the tdc bench at every corner in CI

Findings of the review of the drawn line
----------------------------------------

The resized cell, the redrawn line, the trim and precharge benches and the changes to the tdc decks were read
against the specification apart from their design, and the cases below were worked through with short runs on the
extracted line.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The line and its bias draw about 606 uW at tt with code 5, some 62 fF switched per node against the plan's
       27 fF, and the whole macro idles at 864 uW.
     - high
     - Not fixed. The range that code 0 at slow_cold and code 7 at the fast corners need is paid in switched
       capacitance at tt. The power row and the review's power target stay open.
     - tdc.power_without_logic_uw and idle_power_uw at tt
   * - D2
     - A trailing-edge snapshot bubbles at tt. The tap's high time grows from tap 1 to tap 32, because the bank loads
       mid alone and rise and fall differ with any difference between head and foot current.
     - high
     - The heads went back to 1.4 times the feet's ratio to the replica. The growth then still ran from +0.6 ns (tt)
       to -0.3 ns (fast_hot), and no head width held it within 150 ps at all three corners. The bank is now split
       between mid and out, with a fixed trim on mid (see the review of the split bank), and the growth is bounded by
       the project's row duty_growth.
     - tdc.bubbles at every corner; trim.duty_growth_ps
   * - D3
     - At ff, 1.32 V and -10 C code 7 gave 0.70 periods, below the 0.75 allowed; the corners and crossings did not
       include that point, where the mid tap is fastest.
     - high
     - The crossing fast_cold_high was added, and the bank unit grew to 2.8 um, which gave 0.77 periods there.
     - the trim bench at fast_cold_high in the crossings run
   * - D4
     - vctrl carries about 9.6 pF, the pump is unchanged, and g falls to about 0.12 at slow_cold (kick ratio 0.88)
       while it is 0.73 at fast_hot.
     - high
     - The replica grew to 5 um with the heads, which gave a kick ratio of 0.83 at slow_cold and 0.67 at tt. The
       spread of g and the review's 0.72 target stay open.
     - tdc.kick_ratio at every corner
   * - D5
     - The precharge residual was read against the mid tap at the instant hold falls, where the tap steps, and hid a
       residual of -34 mV (tt) and -52 mV (slow_cold).
     - high
     - The tap is read 0.5 ns before the release. The residual itself stays open against its 5 mV target.
     - tdc.precharge_residual_mv at every corner
   * - D6
     - Kicking the reference at 931 ns put the kick inside the eight cycles after the flag (871 ns), so the kick
       ratio was not measured.
     - high
     - The kick is at 971 ns.
     - tdc.kick_ratio at every corner
   * - D7
     - The conversion deck stopped on 'timestep too small' at a register's decision instant (tt and fast_hot).
     - high
     - The conversion deck's largest step is 20 ps, which ran the tt deck through in 17 CPU minutes. Tightening
       reltol to 1e-4 instead ran over 25 minutes and was dropped.
     - tdc at every corner
   * - D8
     - vref was 13 mV from its final value at the flag at slow_cold, and the vref copy's head to foot ratio no
       longer matched the cell's.
     - medium
     - The heads' return to 1.4 times restored the ratio. Settling stays open against its 5 mV target.
     - tdc.vref_at_flag_mv at every corner
   * - D9
     - The precharge bench measured the pump's mismatch while its bias still started, and simulated the line's
       schematic.
     - medium
     - The bench reads both currents after 470 ns, once the bias has started, and the residual against the tap as
       it stands at 595 ns. ``make mismatch`` and ``make crossings`` stage the extracted line for it. Its residual
       agrees with the lock deck's within 2 mV at the three corners.
     - benches/precharge.sp at every corner and crossing and over eight seeds
   * - D10
     - The trailing bank sits with its clock high while hit is low, but the lock deck loads every tap with the
       clock-low idle network of both banks.
     - low
     - The lock deck and the trim bench load each tap with the leading register's clock-low network and the
       trailing register's clock-high network (side nodes grounded, tail on), both generated from the register's
       netlist.
     - tests/test_spice.py; tdc.near_tap_hits
   * - D11
     - The tap timing was averaged modulo the period, so a tap at the wrap would average half a period off.
     - low
     - The tap timing is a circular mean.
     - tests/test_measure.py
   * - D12
     - The conversion deck checks vctrl and vref at time 0, where its initial conditions force them.
     - low
     - Both are checked as the idle window opens (30 ns), within 5 mV of the lock deck's values, and the drift is
       printed (vctrl_drift_mv, vref_drift_mv). vref is taken from the end of the lock deck, since at slow_cold it
       still settles after the flag and drifted 5.5 mV from its value at the flag.
     - tdc at every corner
   * - D13
     - signoff/pending still listed the drawn line and its fault as not built.
     - low
     - Updated.
     - signoff/pending

Findings of the review of the split bank
----------------------------------------

The remedy for D2, a bank split equally between mid and out, was read against the specification before it is built,
with schematic runs of the line carrying the drawn wiring (6.4 fF on mid, 4 fF on the tap). Those runs agree with
the extracted line only in part (tt, code 4: +1200 ps of growth against +627 ps extracted; fast_hot, code 7: +366 ps
against -271 ps), so only the differences between the split and the present cell within one deck count. The split is
not built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold the search keeps code 0, no unit is switched in, and the split only moves half the off-switch
       junctions from mid to out. The tap's fixed load (wiring, the run to the banks, two register inputs, the next
       cell's input) is then uncompensated, and the growth at the locked control went from -155 ps to -597 ps. Where
       units are on, the split works (-70 ps at tt, code 4; +11 ps at fast_hot, code 7).
     - high
     - Balance each node's whole capacitance: a fixed trim capacitance on mid equal to the tap's excess at code 0,
       sized on the extracted line (near 4.6 fF in the schematic runs; +6 fF took code 0 at slow_cold from 1.109 to
       1.247 periods at vdd/2 there).
     - trim.duty_growth_ps at slow_cold and at the crossings slow_hot and slow_bcs; tdc.bubbles
   * - S2
     - The balance is tight: at slow_cold code 0 the growth moves about 100 to 130 ps per fF of mid less out, so
       150 ps needs the nodes matched within about 1.2 fF, including the tap wire estimate and the registers' idle
       inputs, whose clock-high state is not modelled (D10). duty_growth_ps is printed but bounded by no row.
     - medium
     - Bound duty_growth_ps within 150 ps at every code in the trim bench and the crossings, as a row of the
       project's own once the split is built, and fix D10 first.
     - trim and crossings
   * - S3
     - At the same code the split line is slower (tt +12% at code 4, +20% at code 7), so the kept codes and locked
       controls change, and g rises about 10% at fast_hot, toward the 0.6 ceiling.
     - low
     - Rerun trim and tdc at every corner and at fast_cold_high, and check g at fast_hot.
     - tdc.kick_ratio; trim.delay_mid_periods
   * - S4
     - Drawn as today's column with a 1.98 um half unit, the capacitor column grows from 31.4 to 42.4 um, the layout
       script has room for three load risers, not six, and out must run along the switch rows as mid does, which adds
       fixed load to the tap.
     - medium
     - Two capacitor columns per cell, one for each node, or a wider pitch, and out routed to mirror mid. Size the
       trim of S1 after extraction.
     - DRC, LVS, dline.area_um2, trim.duty_growth_ps

The review found the tap slew at vref at least 3.4 mV/ps at lock with the split (3.0 mV/ps only in a search trial,
when no register samples), no change to kickback, and no change to the switched capacitance per code.

The split was built with the fixes above. D10 was fixed first, so the trailing registers load the taps in their
clock-high state. The cell has two capacitor columns, one over each half, at a pitch of 8.32 um, and out repeats
mid's wiring along the switch rows (S4). A 1.7 um trim capacitor on mid (4.6 fF and about 2.3 fF of its wiring) was
sized on the extracted line (S1). With it the growth at the kept code is -50 ps (slow_cold), +16 ps (tt) and +47 ps
(fast_hot), and -67 to +55 ps at the six crossings, all within the project's row of 150 ps (S2). The trim bench
bounds the growth at the code that the search keeps at each corner and crossing, not at every code. The trim and
the tap's own switches slowed code 0 at slow_cold to 1.20 periods, against the 1.25 allowed (S3), and the loop
now locks there near 0.61 V, where the kick ratio rose from 0.84 to 0.88 (0.94 at the crossing slow_hot, over the
0.9 limit). These figures are runs K and L of the README. In the tdc bench (run N) no snapshot bubbles at any corner,
and the worst hit error is 0.55 (tt), 0.79 (slow_cold) and 0.53 (fast_hot) LSB.

Review of a change of the charge pump, proposed and not built
-------------------------------------------------------------

The model's DNL misses its limit in four of eight mismatch samples, because the pump's idle current flows into the
mid-tap divider, whose node then sits up to 0.2 V from vctrl and shares charge with it at each steering event. Two
remedies were read against the specification before anything is built: A, a unity-gain amplifier that holds a new
idle node, into which both off-branches steer, at vctrl after release, and B, a source and sink that carry current
only while up or dn is high. The review ran the pump as built and two versions of B in a pump bench with vctrl held
at each corner's lock, with a 200 ps reset overlap and one-sided leads of 312.5 ps (46.9 fC for an ideal pump). No
version of A was simulated, and its figures are hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 4 6 36 8 28 18

   * - #
     - Remedy
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - B, switches at the sources
     - The reset overlap alone puts 21 to 22 fC into vctrl every cycle at every corner (about 140 ps of static phase
       error at 150 uA), because the source node's step lifts the bias pb by 0.1 to 0.3 V through the source device's
       gate capacitance and the 5 uA diode needs nanoseconds to restore it.
     - high
     - Not to be built as proposed. A stiff pb and nb (several pF each, a low-impedance bias) and dummy switches,
       after the pump has come down to about 50 uA.
     - tdc.phase_error_ps; model.dnl_lsb over 8 seeds
   * - P2
     - B, switches at the sources
     - A 312.5 ps lead delivers 7 to 15 fC instead of 46.9 fC, so g at slow_cold falls from about 0.12 to 0.04 and the
       kick ratio to about 0.96.
     - high
     - As P1.
     - tdc.kick_ratio at every corner and crossing
   * - P3
     - B, cascode gates pulled off
     - No charge at all within 512 ps, since the 30 cascode gates are pulled back by a 5 uA node.
     - high
     - Dropped.
     - none
   * - P4
     - B
     - It saves about 183 uW at tt, which leaves about 700 uW against 600, with the extracted line alone at 579 uW.
     - medium
     - The power row stays open until a cell with less capacitance per node lands.
     - tdc.power_uw
   * - P5
     - A
     - A single-stage 10 uA follower has about 10 kohm of output resistance, so the worst seed's idle mismatch
       (10.2 uA) leaves the idle node about 100 mV off vctrl, about 95 ps of phase offset. At 3 sigma a class-A stage
       runs out of current.
     - high
     - An amplifier of at least 0.5 mS, or two stages with 40 dB of gain that sink and source 30 uA, holding the idle
       node within about 20 mV of vctrl at 3 sigma.
     - model.dnl_lsb over 8 seeds; a block bench of the idle node's offset under a +-16 uA load at every corner
   * - P6
     - A
     - During a one-sided pulse the idle node swings, and the other branch shares that charge into vctrl: the pump
       as built loses 16 fC (tt) and 23 fC (slow_cold) of a 47 fC lead this way, which also keeps the kick ratio high.
     - medium
     - About 2 pF of cap_cmim on the idle node, which cuts the loss to about 3.5 fC and should raise g at slow_cold.
     - tdc.kick_ratio at every corner and at the crossing slow_hot
   * - P7
     - A
     - A PMOS input pair stops near 0.46 V at slow_cold, below the 0.61 V lock there. An NMOS pair needs vctrl above
       about 0.47 V.
     - low
     - An NMOS pair, with its tracking shown from 0.35 to 0.75 V at slow_cold or its range stated.
     - a tracking sweep of the amplifier
   * - P8
     - A
     - The amplifier adds 12 to 60 uW and saves nothing, so the power row stays open.
     - medium
     - None within A.
     - tdc.power_uw
   * - P9
     - A
     - A new feedback amplifier must show its stability, with a load from its own capacitor alone up to about 10 pF
       when both steering gates are half on at a crossover.
     - low
     - A loop-gain bench over that load range at every corner.
     - a new ac bench of the amplifier

The review recommends A with the fixes P5 and P6, since its sources stay on and it needs no new turn-on behaviour,
and B only once a new cell lets the pump come down to about 50 uA with a stiff bias. B, with a stiff bias, was later
cut and reviewed again (Q1 to Q6 below), and is not built.

Findings of the review of the drawn line in mismatch
----------------------------------------------------

The drawn line, the model, the logic and the flow were read with their runs, and the whole circuit was rerun at tt
in four mismatch samples on the extracted line. The changed plan was then read by one fresh reviewer against the
specification. Each row names what was built for it and what its run showed. Figures name the README's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Power at tt was 883 uW against 600: the pump steered 150 uA all the time, the replica drew 98 uA, the logic
       39.8 uW and the line about 94 fF a cell at the tt lock.
     - high
     - The gated logic (R19) is built. The switched pump (R12) and a cell with less capacitance, a smaller
       replica and a redrawn line were cut and reviewed but not built into the macro (design failure notes).
     - tdc.power_uw at tt: 849.9 uW (run Y), open in signoff/pending.
   * - R12
     - In mismatch sample 2 the phase error at the flag was 196 ps and the kick ratio 0.955, and the model's DNL
       missed 0.5 LSB in four of eight samples, because the pump's idle current flowed into the mid tap.
     - high
     - Cut, not built: a pump switched at its rails with no current between pulses, decoupled bias gates, dummy
       gates on the detector's other outputs and a start-up copy of its references linked while hold is high. It
       met the static phase error and the DNL in eight samples but raised the kick ratio at slow_cold to 0.961.
     - model.dnl_lsb over 8 samples, open in signoff/pending.
   * - R13
     - g spread 5.6 times over the corners and slow_hot (0.061 there), against the band's 2.4.
     - high
     - Cut with the pump above, not built: its reference taken from vctrl through a degenerated long nmos gave g
       of 0.266 to 0.564 from measured Kd, Icp and C at the corners and crossings, but the whole circuit's kick
       ratio did not follow that g.
     - tdc.kick_ratio at every corner; crossing_slow_hot_kick in signoff/pending.
   * - R14
     - The window 0.85 to 1.15 periods was out of reach of a three-bit bank, and code 0 took 1.209 periods at
       slow_cold.
     - high
     - The window is 0.8 to 1.2 periods. The lower-capacitance cell that brings code 0 inside it was not landed.
     - trim.delay_mid_periods and tdc.delay_mid_periods at every corner (rows 0.75 to 1.25); the review's window
       stays an open target.
   * - R15
     - The mid tap settled only near 560 ns at tt, so the first trial launched with vctrl 13 mV low, and the
       residual was -33 mV at tt and -51 mV at slow_cold.
     - medium
     - With the pump that was cut, no current reached the mid tap and the residual was -4 to -9 mV at the corners
       and crossings. Not built.
     - tdc.precharge_residual_mv at every corner, open in signoff/pending.
   * - R16
     - vref was 12 mV from its final value at the flag at slow_cold.
     - medium
     - A start-up boost of the vref driver while hold is high was cut with the new cell and not landed.
     - tdc.vref_at_flag_mv at every corner.
   * - R17
     - The last clean-clone CI took 228.6 CPU minutes.
     - medium
     - Not addressed in this change.
     - the README's record of ``time bash .ci/run``
   * - R18
     - ``make tables`` stopped with a TypeError.
     - low
     - Not addressed in this change.
     - none yet
   * - R19
     - The search logic drew 39.8 uW in lock, mostly eight delay buffers of the gated clock tree.
     - low
     - Both clocks stop at their roots in the kit's clock-gate cell, the trial gate's enable moving on the falling
       reference edge.
     - flow.logic_power_uw (6.9 uW, run X) and the project's row logic_power_record.
   * - R20
     - In mismatch samples 2 and 3 one leading register of 64 read 1 whenever its tap was low, because the
       grounding of the side nodes 40 ps after the clock left too little gain ahead of the latch.
     - high
     - Cut, not yet built: side nodes no longer precharged, so the latch nmos conduct from the start of the
       evaluation, and larger pair, latch and bypass devices. It gave 25.7 mV sigma over eight seeds and no wrong
       decision in a bench of both banks (taps 150 mV either side of vref) in eight samples at tt, but 32 wrong of
       384 in one sample at slow_cold, and it was not run at slow_cold or fast_hot in the whole circuit.
     - The offset bench over eight seeds; target_register_offset in signoff/pending.

Reviews of the register, pump and cell changes, before they were built
---------------------------------------------------------------------

Each change was written up with its failing case and hand figures and read by one fresh reviewer against the
specification before it was built. The reviewers worked cases by reading, hand calculation and short scratch runs.

The register (side nodes left unprecharged, larger pair, latch and bypass devices), cut with these fixes:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Left floating, the side nodes keep charging through the latch nmos while the clock is low (0.83 V after
       2 ns, 1.02 V after 2 us at tt), so the gain depends on the idle time, and every proposal figure came from a
       2 ns low phase.
     - medium
     - Kept, with the long-idle cases run: the bank bench's first two hits follow 2 us of idle. One register of
       sample 5 misread after the long idle until the late clock was made a few ps later.
     - the bank_decisions row; the block bench at the three corners
   * - H2
     - The idle input network of the lock deck, the model and the trim bench still tied the side nodes to vdd.
     - medium
     - The network keeps the side nodes floating with the latch and bypass devices on them.
     - tests/test_spice.py; tdc.near_tap_hits and max_error_lsb
   * - H3
     - The offset figure came from another variant, and the bank bench had run in two samples only.
     - medium
     - The built register was measured: 25.7 mV sigma over seeds 1 to 8, and no wrong decision in the bank bench's
       eight samples at tt.
     - the offset bench; the bank_decisions row
   * - H4
     - The netlist's comments described the old sizes.
     - low
     - Rewritten.
     - reading of the netlist

The pump (switched at its rails, biased from vctrl), cut with these fixes and not built into the macro:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The bias decoupling was charged by the 6 uA reference alone, so nb was still 374 mV from its final value at
       the release at slow_cold.
     - high
     - A copy of both references eight times wider is linked to the bias nodes while hold is high.
     - benches/precharge.sp prints the bias nodes' distance at 360 ns (at most 2.8 mV at the corners and
       crossings)
   * - Q2
     - The proposal's model of g did not reproduce the built loop, and the band was not shown.
     - high
     - Kd, Icp and C are measured by the loop-gain bench at each corner and crossing, with 45 units: g from 0.266
       (slow_hot) to 0.564 (fast_hot_low).
     - lector/loopgain.py; tdc.kick_ratio
   * - Q3
     - Each switching event moved pb and nb by 13 to 27 mV, and they recovered in about 10 ns.
     - low
     - The reference was doubled to 7.4 uA. The kick is still about 15 to 20 mV.
     - the pump's block bench
   * - Q4
     - The bias decoupling adds about 3900 um2 of cap_cmim, against 1500 um2 for the whole pump in the plan.
     - medium
     - Not fixed. The area estimate carries it.
     - lector/area.py
   * - Q5
     - The detector's four outputs saw unequal gate loads.
     - low
     - Dummy gates on up and dnb equal to the switches on upb and dn.
     - the loop-gain bench's static offset
   * - Q6
     - The vctrl-derived current stops following vctrl above about 0.7 V at slow_cold.
     - low
     - Stated in the netlist.
     - the pump's block bench

The cell (a second stage ratioed to the first in place of the trim on mid), dropped after the review:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Current per um changes with device width, so a ratio set by widths does not hold over the corners: a first
       stage scaled by 1/1.5 gave a growth of +394 ps at slow_cold against the 150 ps row.
     - high
     - The ratioed stage was dropped, and the trim on mid kept.
     - trim.duty_growth_ps
   * - C2
     - Without the trim, an error on mid counts 1.5 times, and the row allows about 0.8 fF.
     - medium
     - As C1.
     - trim.duty_growth_ps
   * - C3
     - With mid's bank unit kept, every code step would grow to about 1.32, against 1.225.
     - medium
     - As C1.
     - trim.delay_mid_periods
   * - C4
     - The proposal's own 38 fF a cell at code 0 is over the 36 fF budget.
     - low
     - Open. The cell that was cut instead, not built, carries about 48 fF a cell.
     - the trim bench's switched capacitance

Review of the uncascoded switched pump, not built
-------------------------------------------------

To bring the switched pump's kick ratio under 0.9, its output cascodes were removed and its units raised from 45
to 68, with the detector's output drivers doubled. The proposal was read by one fresh reviewer against the
specification before it was built, by reading the lock decks' waves again and without new runs. Two findings
blocked it, and the pump was not built. The design failure notes give the figures (runs AE to AG).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - S1
     - The waves after the kick overshoot by 25 to 56% of the first correction at 68 units, with a damping near
       0.15 at fast_hot_low, and at fast_wcs the phase error alternates by about 30 ps from wave to wave before the
       kick; 90 units give a limit cycle at tt. The two-wave kick ratio reads the lag at the slow corners and hides
       the ringing at the fast ones.
     - blocking
     - The cause was found: near lock the pump's charge grows 1.7 times faster with the phase than over 150 ps. A
       longer reset made it proportional and stopped the ringing, but left g too low at the slow corners. Not
       built.
     - run AD (charge against phase at 20, 60 and 150 ps); runs AG and AI
   * - S2
     - The kick ratio at the slow crossings was not shown, and the unit count alone cannot reach 0.75 at slow_hot
       without ringing at fast_hot_low.
     - blocking
     - slow_hot was run: 0.912 cascoded, 0.826 uncascoded, 1.012 with the longer reset. The uncascoded pump was
       then run at every corner and crossing with a stop 13 waves past the kick: kick ratio 0.218 to 0.826, but a
       two-wave cycle of 64 ps (fast_cold_high) and 46 ps (fast_wcs) peak to peak before the kick. Not built.
     - runs AE to AG and AI
   * - S3
     - The late up charge alone does not explain the lag: removing the cascodes moved slow_cold only from 0.787 to
       0.747.
     - must check
     - A held-control deck showed that the pump's bias is not the slow lag (0.3 fC a period after a 4 mV step),
       and the pump's nonlinearity explains the overshoot.
     - run AD
   * - S4
     - Static phase error under mismatch and the DNL were not rerun, and the doubled drivers may widen the reset
       overlap.
     - must check
     - Not run, since the pump was not built.
     - open
   * - S5
     - The larger switches and drivers add about 15 uW at tt.
     - must check
     - Not measured on its own.
     - open
   * - S6
     - The bias start-up and the precharge carry 1.5 times the gate area on the same decoupling.
     - must check
     - The lock decks gave residuals of -3.4 to -8.5 mV at the points run; the precharge bench was not rerun.
     - runs AE and AF
   * - S7
     - Leakage of the off rail switches into vctrl at fast_hot.
     - note
     - Not run.
     - open

Review of the register's side-node equalizer
--------------------------------------------

A pmos gated by the clock that joins the unprecharged register's two side nodes during reset was read by one fresh
reviewer against the specification after it had been cut, from its runs (run AK) and without new ones. The
diagnosis was found sound, and one finding blocked it. The bank bench was then run at slow_cold (run AL), and the register was built
because it misreads fewer registers than the one it replaced at every corner run, with its miss at slow_cold open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - E1
     - The bank bench at slow_cold, where this register gave 32 wrong decisions in sample 1, was not rerun with
       the equalizer.
     - blocking
     - Run over eight seeds at tt, slow_cold and fast_hot (run AL): 0, 28 to 57 and 0 wrong decisions, against 8 to
       22 and 60 to 113 at tt and slow_cold with the register it replaced. Built, with slow_cold open in
       signoff/pending.
     - the bank bench (row bank_decisions at tt, eight samples); slow_cold by hand
   * - E2
     - The input offset rose to 40.3 mV sigma over eight seeds (32.2 mV with the equalizer listed last, the same
       circuit with other draws), over the 30 mV target, and the model's DNL was not rerun with it.
     - must check
     - Recorded in signoff/pending. The model bench at tt over eight samples (run AO) gave a DNL of 0.075 to 0.736
       LSB, four samples over 0.5 as with the register before, from the loop's phase error.
     - the offset bench
   * - E3
     - At fast_hot the equalizer conducts into the first part of the evaluation, which fits the sampling instant's
       4.5 ps shift there.
     - must check
     - The block bench at the three corners (run AL): sampling instant 49.3, 66.2 and 31.4 ps after the clock, within
       the 94 ps target, and the tap edge moved by at most 6.9, 9.0 and 5.6 ps by a firing register.
     - the register's block bench
   * - E4
     - The failure needs a tap that keeps running while its bank idles, which only the tdc bench's first hit
       gives. The tap-history hand deck should be a bench with its own row.
     - must check
     - Not built.
     - open
   * - E5, E6
     - No whole-circuit run in mismatch samples, a kickback of 9.0 ps at slow_cold against 10 ps, and no block
       run at the crossings.
     - must check
     - Not run.
     - open
   * - E7
     - Input load, reset time, the 1 mV decision time and power are unchanged or within their limits.
     - note
     - None needed.
     - run AK
   * - E8
     - The notes and the pending entry described the register before the equalizer.
     - must check
     - The design failure notes and this table record it.
     - reading of the documents

Review of the register's preamplifier
-------------------------------------

The register with an integrating preamplifier ahead of its latch was read by one fresh reviewer against the
specification, from its runs (run AQ) and before the tdc bench with it had finished, without new runs. The reviewer
found it no worse than the equalizer register on anything measured and advised building it, unless the first
leading snapshot at slow_cold bubbled or the conversion deck there lost its operating point; the tdc bench then
settled both (run AR).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - G1
     - The preamplifier's state depends on how long the register sat idle. At slow_cold 34 of the 35 wrong bank
       decisions are on the leading bank's first hit, the one after the operating point, and in the macro the taps
       swing rail to rail through the idle, which no bench gives before a hit at 150 mV.
     - must check
     - The tdc bench's first leading snapshot at slow_cold read (run AR). In mismatch sample 3 at tt that snapshot
       bubbled (run AU). A bank bench with rail-to-rail idle taps is not built.
     - runs AR and AU; open
   * - G2
     - The bank row is still missed at slow_cold: 2 to 11 wrong decisions in six seeds, two seeds with no result.
     - must check
     - Listed in signoff/pending with its best figure.
     - signoff/pending
   * - G3
     - Two slow_cold bank decks did not find their operating point directly, because prein, preref and the tail
       float at DC in the held bank; the conversion deck holds the same nodes.
     - must check
     - The tdc bench's conversion deck at slow_cold (run AR). The two bank seeds are open.
     - run AR; open
   * - G4
     - Offset 30.1 mV sigma at slow_cold over seeds 1 to 7, just over 30 mV, and every offset bench sees only a short
       idle. Seed 8 stopped on a first-decision effect near 12.4 mV.
     - must check
     - Recorded. The offset after a long idle is not measured.
     - open
   * - G5
     - The sampling instant is 87.0 ps at slow_cold against 94 ps (66.2 before), measured with a sharp clock after
       about 2 ns of idle.
     - must check
     - The tdc bench's worst hit error at slow_cold (run AR).
     - run AR
   * - G6
     - 1 mV resolves in 1497 ps at slow_cold against 1500 (1042 before), and 1236 ps at fast_hot (346 before).
     - must check
     - Recorded. Not run with the spine's clock or after a long idle.
     - open
   * - G7
     - Run at three corners only; tail creep grows with temperature, so slow_hot may be worse than slow_cold for G1.
     - must check
     - Not run at the crossings.
     - open
   * - G8
     - The held idle network takes prein and preref at vdd, while in a long hold they float.
     - note
     - None.
     - open
   * - G9
     - The register is a dynamic preamplifier ahead of a StrongARM latch, where the architecture names a StrongARM
       comparator, and its latch is a NOR latch.
     - note
     - Recorded in the README's register description.
     - reading of the documents
   * - G10
     - The equalizer register's slow_cold bank runs started from a supply ramp and the preamplifier's from an
       operating point, so their first hits are not alike.
     - note
     - Recorded; the equalizer register misread on every hit, not only the first.
     - run AL
   * - G11
     - Each tap carries one register with its clock high and one with it low: 2.38 fF at tt, 2.37 at slow_cold and
       3.06 at fast_hot, against 2.82, 2.66 and 2.92 before.
     - note
     - None needed.
     - run AQ
