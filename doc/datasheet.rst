Lector datasheet
================

Lector is a time-to-digital converter macro for IHP SG13G2 with 1.2 V sg13_lv devices. A delay-locked line of 32
current-starved cells is locked to the 100 MHz reference and divides its period into 32 bins of 312.5 ps. Each edge
of a hit pulse freezes the 32 taps in one of two banks of StrongARM registers, the leading edge in one bank and the
trailing edge in the other, so the macro timestamps both edges of a discriminated crystal pulse. The chip's own
counter supplies the cycle count. On enable, a start-up search parks the control voltage at the mid tap, sets three
bank bits of switched load by binary search, releases the loop and raises lock after a fixed settling count.

Every figure below names the run that made it and its source: transistors with the drawn line extracted and the
other blocks as schematics with estimated wire loads (extracted), schematics alone (schematic), or the real-number
model (model). The runs are listed in the README's results.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ref
     - input
     - 100 MHz reference, 50% duty, edges of 100 to 200 ps
   * - hit
     - input
     - discriminated crystal pulse, at least 2 ns high and 2 ns low
   * - en
     - input
     - high to calibrate and run; low clears the search at once; must be low until the supply is up; the search
       starts when en rises
   * - lock
     - output
     - high once the loop has settled after the search
   * - snap_r0 to snap_r31
     - output
     - taps 1 to 32 as frozen at the hit's rising edge, held until the next one; settled 1.09 (tt), 2.06
       (slow_cold) and 0.87 (fast_hot) ns after the hit pin's edge, the latest of the tdc bench's forty snapshots
       (run AT, extracted); the fine code comes from where the taps rose, since after an idle of the bank a tap that fell a
       few ns before the edge can read high
   * - snap_f0 to snap_f31
     - output
     - taps 1 to 32 as frozen at the hit's falling edge, held until the next one; settled 1.09 (tt), 2.06
       (slow_cold) and 0.87 (fast_hot) ns after the hit pin's edge, the latest of the tdc bench's forty snapshots
       (run AT, extracted); the fine code comes from where the taps rose, since after an idle of the bank a tap that fell a
       few ns before the edge can read high

Operating range
---------------

The macro is specified from 1.08 to 1.32 V and from -10 to 85 C, with the reference at 100 MHz and hits at up to
2 MHz. It is verified at three corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -10 C, passives wcs) and fast_hot
(ff, 1.32 V, 85 C, passives bcs), and once at six crossings of the ranges (run L). At every crossing the search and the
loop worked, and only the kick ratio at slow_hot (ss, 1.08 V, 85 C) missed its limit, at 0.939 against 0.9.

Interface
---------

The fine code of a snapshot is the index of the last tap that the reference's rising edge has passed, modulo 32, so
code 0 means tap 32. A valid snapshot has exactly one rising and one falling transition, read circularly. Any other
count of transitions is a bubble.

The chip latches its cycle count on both edges of the reference. Code 0 begins a fixed offset after the reference
pin's rising edge, and a hit reaches its bank a fixed delay after the hit pin. The phase of code c after the
reference pin's rising edge is the offset less the hit delay plus (c + 0.5) periods over 32. A hit whose phase lies in
the middle half of the period takes the count latched on the rising edge, and any other hit takes the count latched
on the falling edge, so the count is never read near the edge that changes it.

The search sets the bank code once, when en rises, and it is then held, so after a change of supply en must be taken
low and high again.

.. list-table::
   :header-rows: 1
   :widths: 46 10 14 14 16

   * - Timing (run N, extracted)
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - code 0 after the reference pin's rising edge
     - ps
     - 158.3
     - 356
     - 110
   * - hit pin to the leading-edge bank
     - ps
     - 305.7
     - 452.5
     - 228.1
   * - hit pin to the trailing-edge bank
     - ps
     - 305.1
     - 454.5
     - 228.0
   * - lock after en rises
     - ns
     - 831.2
     - 831.4
     - 831.2
   * - bank code kept by the search
     -
     - 2
     - 0
     - 5

The lock time is set by the search's cycle counts (20 cycles of precharge, three trials of 11 cycles, 3 cycles of fill
and 24 of settling after a 3-cycle synchronizer), so it is nearly the same at every corner.

Results
-------

The hit register now has an integrating preamplifier ahead of its latch (runs AQ and AR). The tdc figures below were
taken with the precharged register of the first cut. With the new register the tdc bench met every row but power at
the three corners, with a worst hit error of 0.487 (tt), 0.791 (slow_cold) and 0.585 (fast_hot) LSB, no bubble and
855.5 uW at tt (run AR). In the bank bench, whose taps are held still, it read every register right in eight mismatch
samples at tt and at fast_hot but misread 2 to 11 of 384 decisions in six samples at slow_cold (run AQ), an open item.
The whole circuit in mismatch samples at tt bubbles, also an open item: after an idle of its bank, a register whose
tap fell a few ns before its clock can read it high (one snapshot in forty in sample 3 of run AU, extracted), and in sample 2
the phase error at lock was 188.6 ps against 78 and the kick ratio 0.950 against 0.9.

.. list-table::
   :header-rows: 1
   :widths: 34 9 12 11 11 11 12

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Run, source
   * - flag after en
     - ns
     - ≤ 1000
     - 831.2
     - 831.4
     - 831.2
     - N, extracted
   * - last-tap static phase error at the flag
     - ps
     - ≤ 78
     - 23.0
     - 14.2
     - 2.4
     - N, extracted
   * - line delay at the mid-tap control after the search
     - periods
     - 0.75 to 1.25
     - 0.918
     - 1.209
     - 0.981
     - N, extracted
   * - locked control voltage
     - V
     - 0.35 to 0.75
     - 0.563
     - 0.610
     - 0.653
     - N, extracted
   * - kick ratio (1 - g)
     -
     - ≤ 0.9
     - 0.658
     - 0.880
     - 0.697
     - N, extracted
   * - worst decode error of 20 hits, both edges
     - LSB
     - ≤ 1
     - 0.542
     - 0.792
     - 0.531
     - P (tt, slow_cold) and N (fast_hot), extracted
   * - bubbles in those snapshots
     -
     - 0
     - 0
     - 0
     - 0
     - P and N, extracted
   * - power with hits at 2 MHz, search logic included
     - uW
     - ≤ 600 at tt, not met
     - 849.9
     -
     -
     - Y, extracted, with the logic's 6.9 uW from run X
   * - DNL before correction, worst of 8 mismatch samples, not met
     - LSB
     - ≤ 0.5
     - 0.760
     -
     -
     - T, model
   * - DNL at the corner (no mismatch)
     - LSB
     - ≤ 0.5
     - 0.088
     - 0.069
     - 0.062
     - T, model
   * - INL before correction
     - LSB
     - ≤ 1
     - 0.118
     - 0.125
     - 0.105
     - T, model
   * - model's mid tap against the transistors
     - LSB
     - ≤ 0.1
     - 0.012
     - 0.002
     - 0.008
     - T, model
   * - failed checks of the search logic around the model
     -
     - 0
     - 0
     -
     -
     - U, Icarus
   * - unknown outputs after en falls, every phase
     -
     - 0
     - 0
     -
     -
     - U, Icarus
   * - routing violations, search logic
     -
     - 0
     - 0
     -
     -
     - S, stock OpenROAD flow
   * - setup and hold slack, slow Liberty corner, 5% derate
     - ns
     - ≥ 0
     - 0.538, 0.238
     -
     -
     - X, stock OpenROAD flow
   * - setup and hold slack, fast Liberty corner, 5% derate
     - ns
     - ≥ 0
     - 0.885, 0.071
     -
     -
     - X, stock OpenROAD flow

Two rows are not met. The power is 849.9 uW at tt against 600 (run Y): the line with its replica bias and register loads
draws 579 uW at the tt lock by itself (run Q), the charge pump steers 150 uA from the supply all the time, and the
search logic adds 6.9 uW with both its clocks stopped at their roots in lock (run X). In four of the eight mismatch samples the DNL is 0.70 to 0.76 LSB, all of it in the bin
across the wrap (code 0), because the loop locks 200 ps or more away from its nominal phase there. The pump's idle
current flows into the mid-tap divider, whose node then sits up to 0.2 V from vctrl when the up and down sources are
mismatched, and every steering event shares that charge with vctrl. Both rows are open items, and the design failure
notes give their causes and the attempts made.

Linearity
---------

The model places each tap from the line's own run at the locked control, offsets each register by its clock skew and
by its input offset over the tap's slew, adds the loop's locked phase error at the last tap, and decodes 2^16 hits at
uniformly random phases for each bank. The bin widths and INL below are those of the eight mismatch samples at tt
(run T), before any correction. Every bin but the one across the wrap stays within about 0.2 LSB of its mean.

.. image:: bin_widths.png

.. image:: inl.png

Jitter
------

The rms jitter at tap 32 is estimated at 3.2 ps at tt, 3.1 ps at slow_cold and 3.0 ps at fast_hot (run R, schematic
cell with the drawn wiring). It is an estimate from .noise, since ngspice has no periodic noise analysis. Each of the
cell's two inverters is held at its switching threshold with its input on a noiseless source, at the corner's locked
control and kept code. Its output noise density is weighted by a rectangular window as long as the stage delay (a
sinc-squared weight) and integrated, and the rms voltage is divided by the node's slew at mid-rail from a transient of
the same fixture. A tap 32 edge passes 32 inverters of each kind, and their variances add. Both starve devices conduct
at the threshold while only one does during a real edge, so the estimate reads high. The jitter of the reference and
the noise on vctrl, which the loop filter's 10 pF holds to tens of microvolts, are left out.

Area
----

The drawn line (34 cells with their range banks, both input muxes, the replica bias and vref with its decoupling)
covers 18180 um2 (run O). The blocks not yet drawn are estimated at 7560 um2: 64 registers at about 79 um2 each, the
charge pump with its filter at 2140 um2, and the detector, reference receiver and hit driver at about 380 um2
together. The estimate sums each device's footprint as the kit's cells grow and scales the sum by the drawn line's
own ratio of area to footprint (1.71), with `python3 -m lector.area --drawn 18180`. The search logic takes 2928 um2 of
standard cells in a 122 um square at 35% utilization (run S). The macro comes to roughly 29000 um2 of blocks before
the wiring between them.

.. image:: dline_layout.png
