# Lector

Lector is a time-to-digital converter macro for the readout ASIC of a small-animal PET scanner, on IHP SG13G2 with
1.2 V sg13_lv MOS. A delay-locked line of 32 current-starved cells, locked to the 100 MHz reference, divides each
period into 32 bins of 312.5 ps. At each edge of a hit pulse one of two banks of 32 hit registers (an integrating
preamplifier ahead of a StrongARM latch) freezes the taps against the line replica's mid-rail level, so the leading
and trailing edges of a discriminated crystal pulse are both timestamped. The chip's own counter supplies the cycle
count. On enable a start-up search in SystemVerilog parks the control voltage at the mid tap, picks one of eight load
settings of the line by binary search, releases the loop on a falling reference edge and raises lock after a fixed
settling count.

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
| en | input | high to calibrate and run; low clears the search at once; must be low until the supply is up; the search starts when en rises |
| lock | output | high once the loop has settled after the search |
| snap_r0 to snap_r31 | output | taps 1 to 32 as frozen at the hit's rising edge, held until the next one; settled 1.09 (tt), 2.06 (slow_cold) and 0.87 (fast_hot) ns after the hit pin's edge, the latest of the tdc bench's forty snapshots (run AT, extracted); the fine code comes from where the taps rose, since after an idle of the bank a tap that fell a few ns before the edge can read high |
| snap_f0 to snap_f31 | output | taps 1 to 32 as frozen at the hit's falling edge, held until the next one; settled 1.09 (tt), 2.06 (slow_cold) and 0.87 (fast_hot) ns after the hit pin's edge, the latest of the tdc bench's forty snapshots (run AT, extracted); the fine code comes from where the taps rose, since after an idle of the bank a tap that fell a few ns before the edge can read high |

The fine code of a snapshot is the index of the last tap that the reference's rising edge has passed, modulo 32, so
code 0 means tap 32. A valid snapshot has exactly one rising and one falling transition, read circularly. The chip
latches its cycle count on both edges of the reference. Code 0 begins a fixed offset after the reference pin's rising
edge, and a hit reaches its bank a fixed delay after the hit pin (both in the table below). From these, the phase of
code c after the reference pin's rising edge is the offset less the hit delay plus (c + 0.5) periods over 32. A hit
whose phase lies in the middle half of the period takes the count latched on the rising edge, and any other hit takes
the count latched on the falling edge, so the count is never read near the edge that changes it.

The search sets the bank code once, when en rises, and it is then held, so after a change of supply en must be taken
low and high again.

## The drawn line

dline is drawn by `layout/dline.py` (gdstk, with the kit's PCells made through KLayout's Python module): cells 0'
to 33 in one row at a pitch of 8.32 um, the input mux and its dummy, the replica bias and the vref decoupling
(three 30 um cap_cmim) beside and below the row, and the range bank inside each cell. The bank is split between the
cell's inner node mid and its tap, each with its own column of capacitors over its half of the cell, and the trim
capacitor on mid tops mid's column. The tap's half repeats mid's along the switch rows, so both nodes carry alike
wiring. Taps leave on one side at the cell pitch. `make layout` writes build/layout/dline.gds.

![The drawn delay line](doc/dline_layout.png)

| Figure | Value | Run |
|---|---|---|
| dline.area_um2 | 18180 um² | run O |
| dline.wiring_fF (capacitance-only extraction) | 2609 fF | run K |
| wiring on mid and on the tap, cell 16 (sum of its extracted capacitors) | 8.55 fF, 8.91 fF | run K |
| DRC (KLayout deck), LVS (Magic and netgen) | 0 errors, match | run O |
| planted slip (the TopVia1 of each bank landing left out) | caught by LVS | run O |

The first drawing put about 10 fF of wiring on each cell's mid node and about 4 fF on its tap (extracted). With such
loads added to the first cut's schematic, hand runs of the trim bench gave code 0 about 1.8 periods at slow_cold,
against 1.10 on the plain schematic (the first cut's tdc run at slow_cold) and the 1.25 allowed. The rows were
rearranged, which brought mid to 6.4 fF with the first sizes (extracted), and the cell was resized for the drawn
loads: feet 12 um at l = 1 um, heads 16.8 um, core 2.4/1.2 um, replica 5 um, bank unit 2.8 um. With the bank on mid
alone a tap's high time grew along the line by +627 ps at tt (run F) and a snapshot bubbled, so the bank was split
between mid and the tap, with a 1.7 um trim capacitor on mid for what the tap carries beyond mid (its registers and
the run to them). On the extracted line the growth is now within 70 ps at every corner and crossing (run K).

The datasheet (doc/datasheet.rst) gives the interface, the results with their runs, the linearity plots of the
mismatch samples, the jitter estimate and the area.

## Results

The figures below come from these runs of 2026-12-22, with the bank split between mid and the tap:

- Run K: on the working tree of commit b4f6643, `signoff run signoff/dline.toml --only drc,lvs,pex` (area, wiring,
  DRC, LVS, and the planted slip on a copy), `signoff sim signoff/dline.toml trim` at the three corners, and
  `python3 -m lector.trim` on the extracted line at the six crossings.
- Run L: `make crossings JOBS=3` on the working tree of commit b4f6643 (outside CI), on the extracted line.
- Run M: `make mismatch JOBS=4` on the working tree of commit fd6e691 (outside CI), on the extracted line.
- Run N: `signoff sim signoff/lector.toml tdc` at the three corners at commit 7de6b38, on the extracted line.
- Run O: `time bash .ci/run` in a fresh clone of commit 0003c5a with an empty HOME, on an 8-core machine. Its
  `signoff run` gave the trim bench on the extracted line alone (signoff/dline.toml) and the tdc bench with the line
  extracted and every other block as a schematic with estimated wire loads (signoff/lector.toml), at every corner.
- Run I: `python3 -m lector.run benches/blocks/hitreg_tt.sp` at tt, slow_cold and fast_hot, and
  `python3 -m lector.offset --seed N` for seeds 1 to 8 at tt, with the register as committed in 9ef39a8.
- Run J: `python3 -m lector.run benches/precharge.sp --cells chargepump,dline` with the extracted line staged, at
  the three corners, the six crossings and seeds 1 to 8 at tt, before the split; its Icp figures stand, since the
  pump has not changed.

Runs of 2026-12-23, for the parts added since:

- Run Q: a hand deck of the extracted line alone at the tt lock (vctrl 0.563 V, code 2, each tap loaded as in the trim
  bench with its two register input networks and 5 fF), 100 MHz for 41 ns, mean supply current over the last 20 ns
  (outside CI; the deck was the trim bench's with its search replaced by one transient).
- Run R: `python3 -m lector.jitter` at tt (vctrl 0.563 V, code 2), slow_cold (0.610 V, code 0) and fast_hot
  (0.653 V, code 5), the locked controls and codes of run N.
- Run S: `signoff sim signoff/lector.toml flow --corner tt`, the search logic through the stock OpenROAD flow.
- Run T: `signoff sim signoff/lector.toml model --corner tt -j 2` (the corner and its eight mismatch samples) and
  `signoff sim signoff/lector.toml model --corner slow_cold` and `--corner fast_hot` with `--samples 0`, on the
  extracted line.
- Run U: `signoff sim signoff/lector.toml logic --corner tt`.

- Run V: `time bash .ci/run` in a fresh clone of commit f56b1cd with an empty HOME, on an 8-core machine: exit 0,
  dline SIGNOFF PASS, lector SIGNOFF OPEN with dnl and power open. Its tdc figures equal those of runs N and P, its
  trim figures those of run O and its model figures those of run T.

- Run W: the first of the commands below, `make rtl layout && signoff sim signoff/lector.toml tdc --corner tt`, in a
  fresh clone of commit 11ddfec with an empty HOME, with nothing else running: the same tdc figures as run V at tt,
  33.7 CPU minutes, and exit status 1, because the power row is missed.

Runs of 2026-12-23 for the gated logic and the cuts of a new register, pump and cell:

- Run X: `python3 -m lector.flow --record` at commit c847b6a, both of the search's clocks stopped at their roots in
  the kit's clock-gate cell.
- Run Y: `signoff sim signoff/lector.toml tdc --corner tt` at commit c847b6a, on the extracted line: every figure as
  run V at tt except power_uw, 849.9 uW with the logic's 6.9 uW, and the worst hit error, 0.542 LSB as in run P;
  33.2 CPU minutes.
- Run Z: the lock deck alone (`python3 -m lector.tdc --lock-only`, extracted line staged) at slow_cold and fast_hot
  with a switched pump and the new register merged in a scratch tree (not built into the macro): kick ratio 0.961
  and 0.766.
- Run AA: the same lock deck with the switched pump, the new register and the lower-capacitance cell: kick ratio
  1.088 (slow_cold) and 0.814 (fast_hot).
- Run AB: `signoff sim signoff/lector.toml tdc` at slow_cold and fast_hot with the new register merged in a scratch
  tree (not built into the macro): at slow_cold the worst hit error was 15.7 LSB with one coarse error; at fast_hot
  every row but power held (worst hit error 0.519 LSB).
- Run AC: a hand deck of the extracted line alone with the registers' idle loads, at a fixed code, its control
  stepped by -4 mV over 0.3 ns as refd leaves: the first wave moved 0.86 (slow_cold) and 0.79 (tt) of its settled
  change.
- Run AD: hand decks of detector and pump into a held control at three phase offsets (0 and plus or minus 20, 60 or
  150 ps), with the pump's charge against time after the reference edge, in scratch trees of the switched pump at 45
  and 68 units, with and without output cascodes and with the longer reset; and one with the control stepped by 4 mV.
- Run AE: the lock deck alone (as run Z) with the switched pump at 68 units, cascoded, at tt, slow_cold, fast_hot,
  slow_hot, fast_hot_low and fast_wcs, and at 90 units at tt, slow_cold and fast_hot.
- Run AF: the same with 68 uncascoded units at tt, slow_cold and slow_hot.
- Run AG: the same with 68 uncascoded units and the detector's reset delay inverter at l = 1 um, at slow_cold,
  slow_hot and fast_hot_low.
- Run AH: the deck of run AC at tt with the replica's eight devices of the extracted line twice as wide.
- Run AI: the lock deck alone with the uncascoded 68-unit pump and its stop moved to 1100 ns, at fast_hot,
  fast_hot_low, fast_wcs, fast_cold_high, slow_bcs and slow_cold_high.
- Run AJ: `signoff sim signoff/lector.toml tdc` at the three corners with the uncascoded 68-unit pump in a scratch
  branch (not built into the macro): every row but power met, power 703.9 uW at tt, worst hit error 0.773 LSB at
  slow_cold, 40 to 41 CPU minutes a corner.
- Run AK: the register with the side-node equalizer in a scratch branch (not built into the macro): `signoff sim
  signoff/lector.toml tdc` at tt and fast_hot and in a scratch copy with the same devices at slow_cold, the bank bench
  at tt (nominal and 8 samples, 0 wrong), the offset bench over seeds 1 to 8 at tt (40.3 mV sigma), the block bench at
  the three corners.

Runs of 2026-12-23 for the register built into the macro:

- Run AL: the bank bench (`python3 -m lector.banks --seed N`) for seeds 1 to 8 at tt, slow_cold and fast_hot, once
  with the precharged register of commit 67cd415 and once with the equalizer register (commit 8ea129f), the runs that
  stopped on 'timestep too small' during the supply ramp rerun with the bench's supply held from the start (commit
  0b0b9e8); seed 6 at tt with the precharged register stopped at a hit and gave no figure. With the equalizer
  register also the offset bench over seeds 1 to 8 at slow_cold, the register's block bench at the three corners, and
  `signoff sim signoff/lector.toml banks --corner tt` (the corner and its eight samples, 10.9 CPU minutes) at commit
  9d9b234.

- Run AM: `signoff sim signoff/dline.toml trim --corner slow_cold` at commit 8a0c8ce, on the extracted line: code 0,
  delay at the mid tap 1.19 periods, duty growth -48.7 ps, 56.9 fF a cell switched at code 0 (36 fF budget), 70.7 uA
  at rest, 11.8 CPU minutes.

- Run AN: `python3 -m lector.capbudget --line LINE --control 0.6008` at commit cfa9ce6, slow_cold, with LINE the
  netlist from `signoff extract signoff/dline.toml`: 5.3 CPU minutes.

- Run AO: `signoff sim signoff/lector.toml model --corner tt -j 2` (the corner and its eight samples) at commit
  d592adc, with the equalizer register: DNL 0.075 to 0.736 LSB over the samples, four over 0.5 as before, loop phase
  error -519.8 to -86.0 ps, the model's register offset sigma 22.7 to 31.2 mV a sample, INL 0.119 LSB at the corner;
  40.8 CPU minutes.
- Run AP: a closed-loop hand deck (the model bench's core deck with its search's code and control, released 30 ps
  off lock and kicked by one period 312.5 ps longer after wave 7) of the extracted line, the detector and a pump
  with 100 rail-switched units, a reference from vctrl lifted from vdd and a lead network on vctrl (a scratch
  branch, not built into the macro), at tt, slow_cold, slow_hot, fast_hot, fast_cold_high and fast_wcs, and the
  precharge bench at tt, slow_cold and slow_hot.
- Run AQ: the register with an integrating preamplifier, in a scratch branch before it was built: the bank bench and
  the offset bench for seeds 1 to 8 at tt, slow_cold and fast_hot, the block bench at the three corners, and offsets
  with one device's gate shifted at a time, with the equalizer register and its variants.
- Run AR: `signoff sim signoff/lector.toml tdc --corner tt,slow_cold,fast_hot -j 3` and `signoff sim
  signoff/dline.toml trim` at the three corners, at commit 9a81480 with the preamplifier register, on the extracted
  line: every tdc row but power met, worst hit error 0.487 (tt), 0.791 (slow_cold) and 0.585 (fast_hot) LSB, no bubble,
  power 855.5 uW at tt, 40.1 to 41.9 CPU minutes a corner; switched capacitance a cell at code 0 56.5, 57.1 and 57.5 fF
  and at the kept code 103.0, 57.1 and 153.8 fF.

- Run AS: `time bash .ci/run` in a fresh clone of commit cb19d4e with an empty HOME, on an 8-core machine: exit 0,
  dline SIGNOFF PASS, lector SIGNOFF OPEN with power (855.5 uW at tt) and dnl (0.064 to 0.729 LSB, four of eight
  samples over 0.5) open, bank_decisions 0 in every sample; 63.7 minutes of wall time and 252.7 CPU minutes
  (251.8 user, 0.9 system), the tdc bench 45.1 (tt), 44.8 (slow_cold) and 46.1 (fast_hot) CPU minutes, the model
  bench 4.4 to 5.9 a run.

- Run AT: `signoff sim signoff/lector.toml tdc --corner tt,slow_cold,fast_hot -j 3` on the working tree of commit
  b9188f7 with the snapshot pins' settling time added to the bench, on the extracted line, seven tdc runs sharing the
  machine with run AU: every row but power met, worst hit error 0.487, 0.791 and 0.585 LSB, no bubble and 855.5 uW
  at tt, as in run AR, and the last snapshot pin settled 1.094 (tt), 2.064 (slow_cold)
  and 0.869 (fast_hot) ns after its hit pin's edge over the forty snapshots; 56.5 to 58.3 CPU minutes a corner.
- Run AU: the same bench in mismatch samples 1 to 3 at tt (a scratch copy of the configuration with a sampled row on
  tdc.bubbles), on the extracted line: sample 1 read every snapshot right (worst hit error 0.669 LSB); sample 3
  bubbled once in forty, on the first leading snapshot after the bank's 110 ns idle, where the register of tap 12
  read high a tap that had fallen 3.6 ns before its clock; in sample 2 the lock deck's phase error at the flag was
  188.6 ps (limit 78) and its kick ratio 0.950 (limit 0.9), and the conversion deck stopped at its start check, vctrl
  having moved 6.0 mV (limit 5) by its idle window; 56.6 to 59.1 CPU minutes a sample.

- Run AV: `time bash .ci/run` in a fresh clone of commit 639f511 with an empty HOME, on an 8-core machine: exit 0,
  dline SIGNOFF PASS, lector SIGNOFF OPEN with power (855.5 uW at tt) and dnl (0.067 to 0.729 LSB, four of eight
  samples over 0.5) open, bank_decisions 0 in every sample, the snapshot pins settled as in run AT; 95.7 minutes of
  wall time and 383.8 CPU minutes (382.6 user, 1.2 system), the tdc bench 65.3 (tt), 65.0 (slow_cold) and 65.7
  (fast_hot) CPU minutes, the model bench 6.5 to 9.1 a run. The decks are those of run AS, whose tdc bench took
  45.1 to 46.1 and model runs 4.4 to 5.9, with only the snapshot settling read added to the tdc bench's Python, so the
  rise is the machine's.

Earlier runs, before the split, which the design notes cite: run F (`.ci/run` in a fresh clone of 92a7f26), run G
(crossings at 839271a) and run H (mismatch at 92a7f26).

Every row of the specification's table at the three corners, with its margin (the distance to the nearest limit over
the corners). The tdc figures are transistors with the line extracted (run N; run V, the last clean-clone CI,
gave the same figures, except the hits at tt and slow_cold, which are those of run P below); the trim figures are the extracted line alone (runs O and V).

| Figure | Unit | Limit | tt | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|---|
| flag time after en | ns | ≤ 1000 | 831.2 | 831.4 | 831.2 | 169 ns |
| last-tap phase error at the flag | ps | ≤ 78 | 22.96 | 14.23 | 2.381 | 55 ps |
| line delay at the mid tap after the search (tdc) | periods | 0.75 to 1.25 | 0.9183 | 1.209 | 0.9814 | 0.041 periods |
| line delay at the mid tap after the search (trim, line alone) | periods | 0.75 to 1.25 | 0.914 | 1.202 | 0.9844 | 0.048 periods |
| locked vctrl | V | 0.35 to 0.75 | 0.563 | 0.6101 | 0.6526 | 0.0974 V |
| kick ratio |  | 0 to 0.9 | 0.6581 | 0.8797 | 0.6967 | 0.0203 |
| worst hit error, both edges | LSB | ≤ 1 | 0.5461 | 0.7949 | 0.5307 | 0.205 LSB |
| bubbles |  | 0 | 0 | 0 | 0 | 0 |
| hits within 5 ps of a tap crossing |  | ≥ 4 | 8 | 6 | 6 | 2 |
| hits whose cycle count misses |  | 0 | 0 | 0 | 0 | 0 |
| lock or hold wrong after en falls |  | 0 | 0 | 0 | 0 | 0 |
| tap 32 high time less tap 1 high time (trim, project row) | ps | -150 to 150 | 15.7 | -49.64 | 47.28 | 100 ps |
| power with hits at 2 MHz, the logic's 6.9 uW (run X) included (run Y; row at tt, open) | uW | ≤ 600 at tt | 849.9 |  |  | -249.9 uW |
| power with hits at 2 MHz, search logic left out | uW |  | 842.9 | 479.1 | 1455 |  |
| idle power, locked | uW |  | 830.1 | 469.2 | 1439 |  |
| code kept by the search |  |  | 2 | 0 | 5 |  |
| precharge residual | mV |  | -33.14 | -51.38 | -20.25 |  |
| vref from its final value at the flag | mV |  | -0.02638 | -12.07 | -0.03131 |  |
| vctrl and vref drift in the conversion deck's first 30 ns | mV | within 5 | 2.101, 0.6339 | 0.9795, 2.648 | 3.674, 0.402 |  |
| phase error in the conversion deck's idle window | ps |  | 96.7 | 73.26 | 83.55 |  |
| energy per hit above idle | pJ |  | 6.415 | 4.962 | 8.182 |  |
| code 0 after the reference pin's rising edge | ps |  | 158.3 | 356 | 110 |  |
| hit pin to leading-edge bank | ps |  | 305.7 | 452.5 | 228.1 |  |
| hit pin to trailing-edge bank | ps |  | 305.1 | 454.5 | 228 |  |
| line DNL of the bins at the locked control (trim) | LSB |  | 0.00368 | 0.0152 | 0.002688 |  |
| CPU of the tdc bench (run V) | min | ≤ 30 (review target) | 43.68 | 43.47 | 44.14 | -14.1 min |
| CPU of the trim bench (run V) | min |  | 9.25 | 9.97 | 9.3 |  |

The model, logic and flow figures (runs S, T and U). The model's line is the extracted one; its other blocks are
schematics.

| Figure | Unit | Limit | tt | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|---|
| DNL before correction, model, each of 8 mismatch samples at tt (row open) | LSB | ≤ 0.5 | 0.334, 0.760, 0.704, 0.159, 0.217, 0.710, 0.196, 0.750 |  |  | -0.260 LSB |
| DNL before correction, model, at the corner | LSB | ≤ 0.25 (stretch) | 0.0879 | 0.0693 | 0.0620 |  |
| INL before correction, model | LSB | ≤ 1 | 0.118 | 0.125 | 0.105 | 0.875 LSB |
| INL before correction, model, mismatch samples at tt | LSB |  | 0.17 to 0.77 |  |  |  |
| model's mid tap against the transistors' tap 16 | LSB | ≤ 0.1 | 0.0122 | 0.0015 | 0.0084 | 0.088 LSB |
| locked phase error of the model bench's loop run (tap 32 less the next refd) | ps |  | -318.2 | -283.6 | -305.6 |  |
| CPU of the model bench | min |  | 4.10 | 4.18 | 3.46 |  |
| failed checks of the logic bench | | 0 | 0 |  |  | 0 |
| unknown outputs after en falls | | 0 | 0 |  |  | 0 |
| routing violations of the search logic | | 0 | 0 |  |  | 0 |
| setup, hold slack at the slow Liberty corner, 5% derate (run X) | ns | ≥ 0 | 0.538, 0.238 |  |  | 0.238 ns |
| setup, hold slack at the fast Liberty corner, 5% derate (run X) | ns | ≥ 0 | 0.885, 0.071 |  |  | 0.071 ns |
| search logic's locked power at the typical Liberty corner (run X; 39.8 in run S before the root clock gates) | uW |  | 6.9 |  |  |  |
| rms jitter at tap 32, estimate from .noise (run R, schematic cell with the drawn wiring) | ps |  | 3.2 | 3.1 | 3.0 |  |

In four of the eight mismatch samples the model's DNL misses 0.5 LSB in the bin across the wrap, because the loop
locks 200 ps or more away from its nominal phase there (the model bench's loop run gave -523 to -82 ps over the
samples, against about -312 ps, one cell, at a perfect lock). The pump's idle current flows into the mid-tap divider,
whose node sat at about 0.79 V with vctrl at 0.57 V in sample 2, and each steering event shares that charge with
vctrl. In the tdc bench's mismatch sample 2 at tt, another die than the model bench's sample 2 since a sample's
draw depends on the netlist, the loop stood 188.6 ps off at the flag, against the phase error row's 78 ps (run AU,
extracted). It is an open item.

With every hit 1 ps after its plan, as committed after run O, the conversion decks of tt and slow_cold were run again
from run N's lock decks (run P, `python3 -m lector.tdc --reuse` with the conversion deck rerun): no stop, no bubble,
hits near a tap crossing 9 and 5, worst hit error 0.542 and 0.792 LSB, and 18.2 and 18.6 CPU minutes for the deck.
At fast_hot the committed deck is the one that run N's second conversion run simulated.

The search logic's share of power is not in these figures, and the transistors alone are already over the power
limit at tt, so the power row stays open. With the bank split between mid and the tap, a tap's high time no longer
grows along the line by more than 70 ps at any corner or crossing, and no snapshot bubbles; with the bank on mid
alone it grew by 627 ps at tt and one snapshot in forty bubbled at the wrap (run F).

### Review targets

| Target | Limit | Best figure | Run |
|---|---|---|---|
| Icp of the pump (R2) | ≤ 50 uA | 139 uA at tt (100 to 187 uA over corners and crossings), the 150 uA design unchanged | run J, extracted |
| idle power at tt (R2) | ≤ 480 uW | 830 uW | run O, extracted |
| kick ratio at every corner (R2) | ≤ 0.72 | 0.880 at slow_cold (0.939 at the crossing slow_hot, over the 0.9 limit) | runs O and L, extracted |
| worst hit error at every corner (R3) | ≤ 0.8 LSB | 0.546 (tt), 0.795 (slow_cold), 0.531 (fast_hot) LSB, met | runs N and O, extracted |
| register's sampling instant after its clock (R3) | ≤ 94 ps | 61.0 (tt), 87.0 (slow_cold), 39.7 (fast_hot) ps | run AQ, schematic |
| precharge residual at every corner (R5) | within 5 mV | -33.1 (tt), -51.4 (slow_cold), -20.3 (fast_hot) mV; -18.3 to -56.4 mV at the crossings | runs N and L, extracted |
| vref from its final value at the flag (R7) | within 5 mV | -12.1 mV at slow_cold | run N, extracted |
| register input offset sigma (plan; review ≤ 30 mV) | ≤ 5 mV | 27.5 mV at tt, 30.1 mV at slow_cold over seeds 1 to 7 | run AQ, schematic |
| bank bench wrong decisions in each of 8 samples (review, R20) | 0 | 0 at tt and fast_hot, 2 to 11 at slow_cold in six seeds, two with no operating point | run AQ, schematic |
| tdc bench CPU at every corner (R1) | ≤ 30 min | 65.3 (tt), 65.0 (slow_cold), 65.7 (fast_hot) min (45.1 to 46.1 in run AS) | run AV |
| whole of `.ci/run`, user plus system (R1) | ≤ 200 min | 383.8 min (252.7 in run AS, 228.6 in run V) | run AV |

### Crossings

Each block's shortest bench, the trim bench and the lock deck were run once at the crossings of the ranges (run L).
The line is extracted in the trim, lock and precharge runs; the block benches are the schematics.

| Crossing | Process, supply, temperature, passives | Code | delay_mid (trim) | Duty growth (ps) | Flag (ns) | Phase error (ps) | delay_mid (lock) | vctrl (V) | Kick ratio | vref at flag (mV) | Residual, lock deck (mV) | Residual, precharge bench (mV) | Block benches |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | ss, 1.32 V, -10 C, wcs | 2 | 0.9079 | -17.3 | 831.2 | 21.21 | 0.9136 | 0.624 | 0.5926 | -0.0478 | -42.02 | -43.4691 | all ran |
| slow_hot | ss, 1.08 V, 85 C, wcs | 0 | 1.15 | 13.01 | 831.4 | 49.97 | 1.153 | 0.62 | 0.9386 | -4.643 | -56.43 | -58.4419 | all ran |
| fast_hot_low | ff, 1.08 V, 85 C, bcs | 2 | 0.9124 | 54.71 | 831.2 | 25.19 | 0.9121 | 0.4984 | 0.6423 | -0.0645 | -24.45 | -25.9648 | all ran |
| fast_wcs | ff, 1.32 V, 85 C, wcs | 4 | 0.8778 | 47.56 | 831.2 | 40.13 | 0.8778 | 0.5834 | 0.5888 | -0.2034 | -36.34 | -38.586 | all ran |
| slow_bcs | ss, 1.08 V, -10 C, bcs | 0 | 1.156 | -67.45 | 831.4 | 7.071 | 1.162 | 0.5914 | 0.8753 | -6.208 | -30.08 | -31.6357 | all ran |
| fast_cold_high | ff, 1.32 V, -10 C, bcs | 6 | 0.9336 | 29.32 | 831.1 | 11.02 | 0.9336 | 0.6179 | 0.5552 | -0.01045 | -18.32 | -19.5869 | all ran |

The trim bench met its rows, the project's duty growth among them, at every crossing, and so did the lock deck,
except for the kick ratio at slow_hot: 0.939 against 0.9 (0.896 before the bank was split). There code 0 locks near
0.62 V, where the long feet give the least delay gain, and the resistor-biased pump its least current. It is listed
in signoff/pending. The precharge residual misses the review's 5 mV at every crossing. The line's block bench, which
ran out of its window at slow_bcs before the split, ran through at every crossing. The crossing fast_cold_high
(ff, 1.32 V, -10 C) was added because the mid tap is fastest there; it set the bank unit.

### Capacitance budget

In lock every cell takes a 32nd of the period, so the line's power follows the capacitance that it switches. The
budget is 36 fF a cell at code 0 at slow_cold. The extracted line switches 56.9 fF there (run AN, at the control
of run AM, 0.6008 V). Each share below is what the line switches less without that part.

| Part | fF a cell |
|---|---|
| the tap's two register input networks | 2.3 |
| the tap's wire to the banks (5 fF estimated) | 5.5 |
| drawn wiring of both nodes (the extracted capacitors) | 20.2 |
| bank switches and capacitors, off at code 0 | 5.0 |
| the cell's own devices (next stage's gates, own drains, starve junctions) and crowbar charge, the rest | 23.9 |
| whole | 56.9 |

Drawn wiring and the cell's own devices take most of it, so a cell within budget needs a shorter drawn cell as well
as smaller devices.

### Mismatch

With the preamplifier register the whole circuit has been run in mismatch through the model bench (eight samples at
tt, run AS), the bank bench (both banks, each register its own draw, static taps, runs AQ and AS) and the tdc bench in
samples 1 to 3 at tt (run AU, extracted line). The whole circuit in mismatch samples at tt bubbles, an open item listed in
signoff/pending: after an idle of its bank, a register whose tap fell a few ns before its clock can read it high
(sample 3, one snapshot in forty), and in sample 2 the loop locked 188.6 ps off its phase, the kick ratio missed its
limit and the conversion deck did not start. The bank bench does not try the first of these, because its taps are
held still, 150 mV from vref, through the idle.

Eight fixed seeds at tt (run M), the figures that the model will take. The line's DNL is that of its bins at the
locked control, without the registers.

| Figure | Bench | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|---|
| line DNL of the 32 bins at the locked control | trim | 0.0396 | 0.0046 | 0.0463 | LSB |
| locked control | trim | 0.5588 | 0.0040 | 0.5638 | V |
| line delay at the mid tap after the search | trim | 0.912 | 0.0077 | 0.9225 | periods |
| mid tap less vdd/2, settled | precharge | 11.4 | 27.3 | 62.7 | mV |
| precharge residual against the settled tap | precharge | -34.9 | 2.0 | -39.0 | mV |
| pump up/down mismatch, bias settled | precharge | -0.69 | 3.46 | -6.78 | % |
| register input offset | offset | -7.1 | 69.1 | 124.0 | mV |
| register input offset at 3 mV/ps | offset | -2.4 | 23.0 | 41.3 | ps |
| register input offset | offset | -0.0076 | 0.0738 | 0.132 | LSB |

The line's DNL stays within the 0.25 LSB that the review asked of it in every sample. The register's offset is
far over the plan's 5 mV: most of it comes from the latch and bypass devices, because the short integration window
that keeps the sampling instant near the clock leaves little gain ahead of the latch. In time it is 23 ps sigma,
which the model will add to each register's position. Run I gave the same offsets for the same seeds. These rows
are of the precharged register that the macro had until run AL; the equalizer register gave 40.3 mV sigma at tt
(run AK) and the preamplifier register, built now, 27.5 mV (run AQ).

### Cuts not built

A switched pump, a register with unprecharged side nodes and a lower-capacitance cell with a vref start-up boost were
each cut and read by a fresh reviewer (doc/design_review.rst). The switched pump met the static phase error and the
DNL in all eight mismatch samples of the model bench (0.142 to 0.192 LSB) and cut the idle power at tt to 668 uW, but
with it the kick ratio at slow_cold rose to 0.961 (run Z) and with the new cell too to 1.088 (run AA), over the row's
0.9, so neither is built into the macro. Two causes were then found, the line's lag behind a control step (run AC)
and a pump charge that grows faster with the phase near lock than far from it (run AD). Larger pumps rang after the
kick (runs AE and AF), and an uncascoded pump of 68 units met the row at every corner and crossing but held a
two-wave cycle at fast_cold_high and fast_wcs (run AI), though with it the tdc bench met every row but power and the
power at tt fell to 703.9 uW (run AJ). A proportional pump left the slow corners over the row (run AG). A pump with a
lead network on vctrl and a reference that follows vctrl held the kick ratio between 0.358 and 0.764 at six corners
and crossings without a wave-to-wave cycle (run AP), but missed the review's 0.75 at slow_hot, slowed the precharge
and grew eightfold in area, and has been run only as a closed loop of line, detector and pump. The cell switched 48.5
fF a cell at code 0 at slow_cold against the 36 fF budget. The register met its offset target at tt but misdecoded at
slow_cold (run AB), where a high tap left a side node low. A side-node equalizer fixed the tdc bench at the three
corners but raised the offset to 40.3 mV sigma (run AK); in the bank bench it read every register right at tt and
fast_hot and misread 28 to 57 decisions a sample at slow_cold, where the register it replaced misread 60 to 113 (run
AL), so it was built. An integrating preamplifier ahead of the latch then replaced it: 0 wrong decisions at tt and
fast_hot, 2 to 11 a sample at slow_cold, 27.5 mV sigma at tt (run AQ), and every tdc row but power at the three
corners (run AR). The design failure notes give the figures and causes, and signoff/pending lists the open targets.

### CPU

The last clean-clone CI, run AV, took 95.7 minutes of wall time and 383.8 CPU minutes on an 8-core machine, on the
same decks as run AS (63.7 minutes and 252.7 CPU minutes, with the bank bench's eight samples, about 11 CPU minutes,
and the trim bench's charge run added since run V); the tdc bench took 1.45 times its CPU of run AS and the model runs
about 1.5 times, so the machine was slower. On a 2-core machine run AS's CPU time is about 126 minutes of wall time
and run AV's about 192, both over CI's 120 (estimates from the CPU time; no 2-core run was made).

Run V took 58.6 minutes of wall time and 228.6 CPU minutes (227.6 user, 1.0 system) for the whole of `.ci/run` on
an 8-core machine, over the review's 200 minutes. The tdc bench took 43.7 (tt), 43.5 (slow_cold) and 44.1
(fast_hot) CPU minutes, the model bench 4.8 to 5.7 minutes for each of its eleven runs (56 in all), the trim bench
9.3 to 10.0, the flow 3.2, and the two model faults about 5 each. The same decks took 36.5 minutes (tdc at tt) and
3.5 to 4.2 (model) when fewer ran at once (runs O and T), so part of the excess is the contention of many runs on
one machine; run alone, the tdc bench at tt took 33.7 minutes (run W). On a 2-core machine, which runs two benches at a time, the whole of `.ci/run` would take roughly
115 minutes of wall time against CI's 120 (an estimate from the CPU time; no 2-core run was made). The tdc bench's
hits wait until 110 ns for the conversion deck's loop to settle, and the lock deck runs the whole 831 ns search,
which are its two largest costs.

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

The idle input networks are generated from the register's netlist (the devices that touch its input and tail): the
leading register's at the levels they hold with the clock low, the trailing register's, whose clock is the inverted
hit, with the clock high and the side nodes grounded. The conversion deck starts from an operating point at full
supply with vctrl and the code taken from the lock deck at the flag and vref from the lock deck's end (it still
settles after the flag at slow_cold), because the pump's steering gates drain vctrl while a ramping supply is low. It
fails if that operating point fell back to a transient one, or if vctrl or vref has moved more than 5 mV when its idle
window opens at 30 ns. Every hit is placed 1 ps after its plan, because gear stopped on 'timestep too small' at
fast_hot at a register's decision on a hit planned right on a tap crossing. The hits start at 110 ns, once the deck's
loop has settled to its own control, which lies a few mV from the lock deck's. Twenty-eight of the forty hit edges are
placed in clusters of seven, 6 ps apart from 18 ps before to 18 ps after four tap crossings (one of them across the
wrap from code 31 to 0), from the tap timing of the cycles after the flag, and the other twelve are spread over the
codes with a fixed seed. Every snapshot is printed with its code, known delay and error, and with the time after its
hit pin's edge at which the last of its bank's pins crossed half the supply (snapshot_settle_ns is the latest over the
forty). The search logic draws no current in ngspice, so power leaves out its share until the flow's power report
exists.

The analog trtol is kept at 7 under co-simulation (`set xtrtol=7`). It was checked once on the first cut's
schematics at tt, with the tdc bench of commit 3ebf1d0 (trtol 1, 54.5 CPU minutes for the bench) against the same
bench with `set xtrtol=7` added (the change that commit 60650bb made): with trtol 7 the lock deck took 4.5 CPU minutes and the
conversion deck 9.9, the phase error moved from 9.4 to 7.8 ps, the kick ratio from 0.555 to 0.540, the worst hit
error from 0.697 to 0.693 LSB and the idle power from 567.8 to 569.9 uW.

## Block benches

| Bench | Run | What it gives |
|---|---|---|
| lector/capbudget.py | `python3 -m lector.capbudget --line LINE --control V` | the trim bench's code-0 charge run repeated without the register inputs, the tap wires, the drawn wiring or the bank, one at a time: each part's share of the switched capacitance a cell |
| lector/trim.py | `signoff sim signoff/dline.toml trim --corner tt` | the line alone: the three-bit search at the mid tap, delay_mid_periods, the locked control and the 32 bins, and the capacitance a cell that the line switches at code 0 and at the kept code (its supply charge over a whole period beyond its resting current, over vdd and 32 cells) |
| benches/precharge.sp | `python3 -m lector.run benches/precharge.sp --cells chargepump,dline --corner tt` | the pump and the line from the supply ramp: precharge residual, mid tap offset, Icp and its mismatch |
| benches/hitreg_offset.sp | `python3 -m lector.offset --corner tt --seed 1` | one register's decision point against vref, in mV, ps and LSB |
| lector/banks.py | `signoff sim signoff/lector.toml banks --corner tt` | both banks through hitdrv's spines with every tap held 150 mV above or below vref, six hits: wrong_decisions (row bank_decisions, eight samples at tt) |
| benches/blocks/*.sp | `python3 -m lector.run benches/blocks/hitreg_tt.sp --corner tt` | each block alone, among them the register's sampling instant (aperture_ps) |
| lector/model.py | `make model` or `signoff sim signoff/lector.toml model --corner tt` | the extracted line's code search and taps at the locked control, a short closed-loop run of detector, pump and line, both banks' register offsets and clock arrivals, then the real-number model (model/lector.sv) in Icarus with 2^16 random hits: dnl_lsb, inl_lsb, mid_tap_error_lsb |
| lector/logic.py | `make logic` | the self-checking bench of the search inside the model (failures) and the reset test (unknown_outputs), in Icarus |
| lector/flow.py | `make flow` | the search logic through the kit's stock OpenROAD flow: routing violations, setup and hold slack at the slow and fast Liberty corners, and its locked power from a gate-level run |
| lector/jitter.py | `python3 -m lector.jitter --vctrl 0.563 --code 2` | an rms jitter estimate at tap 32 from .noise of the cell's two inverters |
| lector/area.py | `python3 -m lector.area --drawn 18180` | an area estimate of the blocks that are not drawn |

The search logic's locked power, 6.9 uW (run X), is recorded in flow/locked_power.txt by `python3 -m lector.flow --record`,
and the tdc bench adds it to power_uw, since the logic draws no current in ngspice and benches share no results. The
flow bench prints how far its own figure lies from the recorded one (a row of the project's own, within 10%).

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
