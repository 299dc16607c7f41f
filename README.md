# Lector

Lector is a time-to-digital converter macro for the readout ASIC of a small-animal PET scanner, on IHP SG13G2 with
1.2 V sg13_lv MOS. A delay-locked line of 32 current-starved cells, locked to the 100 MHz reference, divides each
period into 32 bins of 312.5 ps. At each edge of a hit pulse one of two banks of 32 StrongARM registers freezes the
taps against the line replica's mid-rail level, so the leading and trailing edges of a discriminated crystal pulse are
both timestamped. The chip's own counter supplies the cycle count. On enable a start-up search in SystemVerilog parks
the control voltage at the mid tap, picks one of eight load settings of the line by binary search, releases the loop
on a falling reference edge and raises lock after a fixed settling count.

```
ref ─► refin ─► refo ─┬─► dline: dummy mux ─► cell 0' ─► refd ─► pfd.ref, search sampling clock
                      └─► dline: mux ─► cell 1 ─► … ─► cell 32 ─► cell 33 ─► fbk ─► pfd.fb, search.last
                                         tap1 … tap32 ─► hitreg ×32 (clk hclk_r) ─► snap_r[31:0]
                                                      ─► hitreg ×32 (clk hclk_f) ─► snap_f[31:0]
hit ─► hitdrv ─► hclk_r, hclk_f             pfd ─► up, dn ─► chargepump ─► vctrl ─► dline
en  ─► search ─► hold, pfd_rst, run, launch, bank[2:0], lock
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | 100 MHz reference, 50% duty |
| hit | input | discriminated crystal pulse, at least 2 ns high and 2 ns low |
| en | input | high to calibrate and run; low clears the search at once |
| lock | output | high once the loop has settled after the search |
| snap_r0 to snap_r31 | output | taps 1 to 32 as frozen at the hit's rising edge, held until the next one |
| snap_f0 to snap_f31 | output | taps 1 to 32 as frozen at the hit's falling edge, held until the next one |

The fine code of a snapshot is the index of the last tap that the reference's rising edge has passed, modulo 32, so
code 0 means tap 32. A valid snapshot has exactly one rising and one falling transition, read circularly. The chip
latches its cycle count on both edges of the reference. Code 0 begins a fixed offset after the reference pin's rising
edge, and a hit reaches its bank a fixed delay after the hit pin (both in the table below). From these, the phase of
code c after the reference pin's rising edge is the offset less the hit delay plus (c + 0.5) periods over 32. A hit
whose phase lies in the middle half of the period takes the count latched on the rising edge, and any other hit takes
the count latched on the falling edge, so the count is never read near the edge that changes it.

## Results

All figures are from schematics with estimated wire loads (no block is drawn or extracted yet) and come from the tdc
bench. They were made by these runs on 2026-12-22:

- Run A: `.ci/run` in a clean clone of commit 02a7add, whose `signoff run` gave the hit clock and lock decks at every
  corner. Its conversion deck at slow_cold stopped on a failed operating point.
- Run B: `python3 -m lector.tdc --corner tt --reuse` at commit 3ebf1d0 on run A's tt hit clock and lock waveforms:
  the conversion deck at tt.
- Run C: the same at slow_cold: the conversion deck at slow_cold.
- Run D: the same at fast_hot: the conversion deck at fast_hot.

The conversion deck of commit 3ebf1d0 differs from run A's only in its operating point options (rshunt and noopiter),
and at tt runs A and B agree to within 0.01 LSB and 0.5 uW. The lock figures (flag time to kick ratio, code, precharge
residual, code 0 offset, hit delays) are from run A, the hit and power figures from runs B, C and D.
CPU is that of one thread for the whole bench, with up to six simulations sharing eight cores. At slow_cold it adds
run A's hit clock and lock decks (15.0 minutes) to run C's conversion deck (33.8 minutes).

| Figure | Unit | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| flag time after en | ns | ≤ 1000 | 831.2 | 831.4 | 831.1 |
| last-tap phase error at the flag | ps | ≤ 78 | 9.357 | 2.7 | 23.92 |
| line delay at the mid tap after the search | periods | 0.75 to 1.25 | 0.9827 | 1.101 | 0.9352 |
| locked vctrl | V | 0.35 to 0.75 | 0.5927 | 0.5734 | 0.6184 |
| kick ratio |  | 0 to 0.9 | 0.5554 | 0.6979 | 0.4296 |
| worst hit error, both edges | LSB | ≤ 1 | 0.6966 | 0.9617 | 0.5759 |
| bubbles |  | 0 | 0 | 0 | 0 |
| power with hits at 2 MHz, search logic left out (power_without_logic_uw) | uW | ≤ 600 at tt (row pending) | 577.6 | 335.8 | 900.8 |
| hits within 5 ps of a tap crossing |  | ≥ 4 | 1 | 2 | 2 |
| hits whose cycle count misses |  | 0 | 0 | 0 | 0 |
| lock or hold wrong after en falls |  | 0 | 0 | 0 | 0 |
| code kept by the search |  |  | 3 | 0 | 6 |
| precharge residual | mV | plan: within 5 at slow_cold | -1.925 | -7.171 | -0.5492 |
| idle power, locked | uW |  | 567.8 | 328 | 888.4 |
| energy per hit above idle | pJ |  | 4.9 | 3.878 | 6.203 |
| code 0 after the reference pin's rising edge | ps |  | 180.1 | 273.7 | 127.4 |
| hit pin to leading-edge bank | ps |  | 300.3 | 445.6 | 223.7 |
| hit pin to trailing-edge bank | ps |  | 299.1 | 447.8 | 223.9 |
| signed phase error in the conversion deck's idle window | ps |  | 21.66 | 4.249 | 34.09 |
| CPU of the tdc bench | min | plan: 40 | 54.48 | 48.76 | 57.53 (run A) |

The search logic's share of power is not in these figures, so the power row stays open until the flow's power
report exists. The hit clusters missed the tap crossings by 18 to 44 ps, so fewer than four hits landed within 5 ps
of a crossing and the project's own row on that is open. The precharge residual at slow_cold, -7.2 mV, is over the
plan's 5 mV, although the loop still locks there from the resulting delay of 1.10 periods.

Two budgets of the plan are not met by the first cut. The pump runs 150 uA of steered current (about 180 uW against
40 uW), because the line's delay gain is only 13 to 25 ns/V on 4.9 pF of starve gates. The hit register's input
offset is estimated at about 19 mV sigma from the kit's mismatch parameters against a 5 mV budget (about 6.5 ps at
the tap slew), because each tap carries at most 1 um of gate width per register. No mismatch run was made.

## The tdc bench

Every transistor figure of the whole macro comes from one command bench, `python3 -m lector.tdc`, at each corner. A
whole-macro run from the supply ramp would take about 110 minutes of one thread, so the bench runs three decks in
turn. Under signoff the line is the extracted one and every other block is a schematic with estimated wire loads,
among them 5 fF on each tap for its run to the register banks.

| Deck | Circuit | What it gives |
|---|---|---|
| benches/tdc_hitclock.sp | hitdrv with both banks of 32 registers | pin-to-spine delay of each hit edge, used to place the hits |
| benches/tdc_lock.sp | refin, dline, pfd, chargepump and the search logic, every tap loaded by the idle input network of its two registers | supply ramp, en, the search, lock, the phase error and the tap timing over the 8 cycles from the flag, then one period 312.5 ps longer (kick ratio) |
| benches/tdc_hits.sp | the whole macro, the search held locked by its co-simulation wrapper until en falls | idle power over 4 periods, 20 hits on both edges, power at 2 MHz, en falling |

The idle input network is generated from the register's netlist (the devices that touch its input and tail, at the
levels they hold with the clock low). The conversion deck starts from an operating point at full supply with vctrl,
vref and the code taken from the lock deck, because the pump's steering gates drain vctrl while a ramping supply is
low, and it fails if that operating point fell back to a transient one. Twenty of the forty hit edges are placed in
clusters within 12 ps of four tap crossings (one of them across the wrap from code 31 to 0), from the tap timing of
the cycles after the flag, and the other twenty are spread over the codes with a fixed seed. Every snapshot is printed
with its code, known delay and error. The search logic draws no current in ngspice, so power leaves out its share
until the flow's power report exists.

The analog trtol is kept at 7 under co-simulation (`set xtrtol=7`). It was checked once on a whole tt run of the
first cut against trtol 1 (54.5 CPU minutes for the bench): with trtol 7 the lock deck took 4.5 CPU minutes and the
conversion deck 9.9, the phase error moved from 9.4 to 7.8 ps, the kick ratio from 0.555 to 0.540, the worst hit
error from 0.697 to 0.693 LSB and the idle power from 567.8 to 569.9 uW.

## Block benches

| Bench | Run | What it gives |
|---|---|---|
| lector/trim.py | `signoff sim signoff/dline.toml trim --corner tt` | the line alone: the three-bit search at the mid tap, delay_mid_periods, the locked control and the 32 bins |
| benches/precharge.sp | `python3 -m lector.run benches/precharge.sp --cells chargepump,dline --corner tt` | the pump and the line from the supply ramp: precharge residual, mid tap offset, Icp and its mismatch |
| benches/hitreg_offset.sp | `python3 -m lector.offset --corner tt --seed 1` | one register's decision point against vref, in mV, ps and LSB |
| benches/blocks/*.sp | `python3 -m lector.run benches/blocks/hitreg_tt.sp --corner tt` | each block alone, among them the register's sampling instant (aperture_ps) |

`make crossings` runs the trim, precharge, lock and block benches at the crossings of the ranges, and `make mismatch`
runs the trim, precharge and offset benches over eight seeds at tt, both on the extracted line and outside CI.

## Commands

The main job, the tdc bench at the typical corner with the drawn line extracted, prints the lock figures and every
decoded hit:

    make rtl layout && signoff sim signoff/lector.toml tdc --corner tt

The tests, then sign-off of both configurations, as CI runs them:

    make test && make signoff

Each make target installs the Python packages that it uses. `signoff` is a tool the project needs: it is installed on
the project's machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which
CI prints.

The tools used are ngspice with the kit's OSDI models, Icarus Verilog for the search logic (run inside ngspice through
d_cosim), KLayout's Python module with gdstk for the layout, Magic and netgen through signoff, Python 3.11 with NumPy
and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.
