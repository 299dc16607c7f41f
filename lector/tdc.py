"""The tdc bench: python3 -m lector.tdc [--corner tt] [--folder DIR]

A whole-macro run from the supply ramp takes far longer than the CPU budget allows, so the bench runs in three
decks. The hit clock deck times hitdrv into both banks. The lock deck runs the core (receiver, line, detector,
pump and the search logic, with the registers' input devices on every tap) from a supply ramp through enable, the
search, the flag and the reference kick. The conversion deck then runs the whole macro from that control voltage and
code, with the search held locked by its co-simulation wrapper until en falls, and takes the idle power, twenty hits
on both edges and the release. It starts from an operating point at full supply with vctrl and vref at the lock
phase's values, since a supply ramp would drain vctrl through the pump's steering gates.

Under signoff the corner, header and cells come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import flow, measure, spice
from .measure import MeasureError

PERIOD = 10e-9
LSB = PERIOD / measure.TAPS
EDGE = 150e-12
KICK = 312.5e-12
HITS = 20
GAP = 2.3e-9
READ_AFTER = 2.0e-9
NEAR_TAP = 5e-12
IDLE_CYCLES = 8
# the conversion deck's idle window, short because the whole macro costs about 5 s of CPU per simulated ns
CONVERSION_IDLE_CYCLES = 4
RELEASE_LEAD = 0.5e-9
HIT_SHIFT = 1e-12
SEED = 20261221

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["refin", "dline", "pfd", "chargepump", "hitdrv", "hitreg"]
LOCK_PINS = ["ref", "en", "lock", "refd", "fbk", "run", "hold", "bank0", "bank1", "bank2"]
HIT_PINS = ["ref", "hit", "en", "lock", "hclk_r", "hclk_f", "tap1", "tap32", "hold", "vctrl", "supply", "bank0", "bank1",
            "bank2", "vref"]
START_TOLERANCE = 5e-3
TAP_NAMES = [f"tap{k}" for k in range(1, measure.TAPS + 1)]


class Bench:
    def __init__(self, corner_name, folder):
        self.point = spice.corner(corner_name)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", self.point.vdd))
        self.folder = Path(folder).resolve()
        self.figures = {}
        self.notes = []
        self.reuse = False
        self.logic_power = None
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        self.header = Path(header).read_text() if header else spice.header(self.point)
        if netlist:
            self.cells = Path(netlist).read_text()
        else:
            parts = [f".include {spice.ROOT / 'circuit' / (name + '.sp')}" for name in LEAVES]
            self.cells = "\n".join(parts + [f".include {spice.pdk_root() / KIT_CELLS}"]) + "\n"

    def figure(self, name, value, digits=4):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)

    def note(self, text):
        self.notes.append(text)
        print(f"note: {text}", file=sys.stderr, flush=True)

    def edges(self, series, name, edge):
        """Crossings of a saved vector at half the supply."""
        return list(measure.crossings(series["time"], series[name], self.vdd / 2, edge))

    def simulate(self, deck):
        """Run a deck, or with --reuse take the waveforms a finished run of it left."""
        done = deck.parent / "finished"
        if self.reuse and done.exists():
            return
        done.unlink(missing_ok=True)
        text = spice.run(deck, deck.parent)
        done.write_text("")
        return text

    def prepare(self, name, deck, parameters, extra=""):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        shutil.copy(spice.ROOT / "circuit" / "lector.sp", folder / "lector.spice")
        lines = [f".param {key}={value:.6g}" for key, value in parameters.items()]
        # the analysis runs from the deck's .control block, which reads no .param
        lines += [".control"] + [f"set {key} = {value:.6g}" for key, value in parameters.items() if key.startswith("t_")] + [".endc"]
        (folder / "stimulus.spice").write_text("\n".join(lines) + "\n" + extra)
        for vvp in ("search.vvp", "search_locked.vvp"):
            built = spice.ROOT / "build" / "rtl" / vvp
            if not built.exists():
                raise spice.SpiceError(f"{built} is missing: run make first")
            link = folder / vvp
            link.unlink(missing_ok=True)
            link.symlink_to(built)
        text = (spice.ROOT / "benches" / deck).read_text().replace("$ROOT", str(spice.ROOT))
        (folder / deck).write_text(text)
        return folder / deck

    def reference(self, first, stop, kick):
        """Rising edges of the reference pin from first, one period KICK longer after the edge at kick, and the PWL."""
        edges, time = [], first
        while time < stop:
            edges.append(time)
            time += PERIOD + (KICK if abs(time - kick) < PERIOD / 4 else 0)
        points = [(0, 0)]
        for rise in edges:
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + PERIOD / 2 - EDGE / 2, 1), (rise + PERIOD / 2 + EDGE / 2, 0)]
        return edges, pwl("vref_pin ref_src", points)

    # hit clock

    def hit_clock(self):
        deck = self.prepare("hitclock", "tdc_hitclock.sp", {"t_edge": EDGE})
        self.simulate(deck)
        found = {}
        for line in (deck.parent / "tdc_hitclock.log").read_text(errors="replace").split("\n"):
            words = line.split()
            if len(words) >= 3 and words[1] == "=" and words[0] in ("hit_rise", "hit_fall"):
                found[words[0]] = float(words[2])
        if len(found) != 2:
            raise MeasureError("the hit clock deck did not give both edges")
        self.figure("hit_delay_rise_ps", found["hit_rise"] * 1e12)
        self.figure("hit_delay_fall_ps", found["hit_fall"] * 1e12)
        return found["hit_rise"], found["hit_fall"]

    # lock phase

    def lock(self):
        t_en, t_stop = 40e-9, 1030e-9
        # the flag rises 831 ns after en at every corner, so the kick follows its eight cycles by one period
        t_kick = 1e-9 + 97 * PERIOD
        ref_edges, source = self.reference(1e-9, t_stop + PERIOD, t_kick)
        parameters = {"t_ramp": 20e-9, "t_edge": EDGE, "period": PERIOD, "t_en": t_en,
                      "t_step": 10e-12, "t_stop": t_stop, "t_max": 50e-12}
        deck = self.prepare("lock", "tdc_lock.sp", parameters, source)
        (deck.parent / "registers.spice").write_text(spice.register_networks(spice.expand(self.cells)))
        self.simulate(deck)
        folder = deck.parent
        pins = measure.read_wrdata(folder / "lock_pins.txt", LOCK_PINS)
        analog = measure.read_wrdata(folder / "lock_analog.txt", ["vctrl", "mid", "supply", "vref"])
        taps = measure.read_wrdata(folder / "lock_taps.txt", TAP_NAMES)
        half = self.vdd / 2
        time = pins["time"]
        edges = self.edges

        result = {}
        en_rise = edges(pins, "en", +1)[0]
        ref_rises = edges(pins, "ref", +1)
        lock_rises = edges(pins, "lock", +1)
        if lock_rises:
            result["flag"] = lock_rises[0]
            self.figure("flag_time_ns", (lock_rises[0] - en_rise) * 1e9)
        else:
            self.note("lock never rose in the lock phase")

        # precharge residual: vctrl as the first trial starts, against the mid tap just before the release
        # The mid tap steps as hold falls, so it is read half a nanosecond ahead of the crossing.
        try:
            trial = edges(pins, "bank2", +1)[0]
            settled = np.interp(edges(pins, "hold", -1)[0] - RELEASE_LEAD, analog["time"], analog["mid"])
            residual = np.interp(trial, analog["time"], analog["vctrl"]) - settled
            self.figure("precharge_residual_mv", residual * 1e3)
        except (IndexError, MeasureError) as error:
            self.note(f"precharge residual not measured: {error}")

        # line delay at the mid tap, in the run phase with hold still on
        try:
            release = edges(pins, "hold", -1)[0]
            fill = measure.last_before(edges(pins, "run", +1), release)
            launch_edge = measure.first_after(ref_rises, fill)
            refd = measure.first_after(edges(pins, "refd", +1), launch_edge)
            fbk = measure.first_after(edges(pins, "fbk", +1), fill)
            self.figure("delay_mid_periods", (fbk - refd) / PERIOD)
        except (IndexError, MeasureError) as error:
            self.note(f"delay at the mid tap not measured: {error}")

        # code, phase error and control voltage at the flag
        at = result.get("flag", time[-1] - (IDLE_CYCLES + 2) * PERIOD)
        code = sum(int(np.interp(at, time, pins[f"bank{bit}"]) > half) << bit for bit in range(3))
        self.figure("code", code)
        tap1 = edges(taps, "tap1", +1)
        tap32 = edges(taps, "tap32", +1)
        try:
            errors = measure.phase_errors(tap1, tap32, at, IDLE_CYCLES)
            self.figure("phase_error_ps", abs(float(np.mean(errors))) * 1e12)
            self.figure("phase_error_signed_ps", float(np.mean(errors)) * 1e12)
        except MeasureError as error:
            self.note(f"phase error not measured: {error}")
        window = (analog["time"] >= at) & (analog["time"] <= at + IDLE_CYCLES * PERIOD)
        if "flag" in result and np.any(window):
            self.figure("vctrl_v", float(np.mean(analog["vctrl"][window])))
        result["vctrl"] = float(np.interp(at, analog["time"], analog["vctrl"]))
        final = float(np.mean(analog["vref"][analog["time"] >= time[-1] - IDLE_CYCLES * PERIOD]))
        if "flag" in result:
            self.figure("vref_at_flag_mv", (np.interp(at, analog["time"], analog["vref"]) - final) * 1e3)
        # vref still settles after the flag at slow_cold, and the hits come later, so the conversion deck takes it
        # from the end of the lock phase
        result["vref"] = final
        result["code"] = code

        # one period made longer, after the flag's eight cycles
        try:
            if "flag" in result and result["flag"] + (IDLE_CYCLES + 1) * PERIOD > t_kick:
                raise MeasureError("the flag came too late for the kick")
            waves = measure.phase_errors(tap1, tap32, t_kick - 1.5 * PERIOD, 5)
            self.figure("kick_ratio", measure.kick_ratio(waves, 1))
        except MeasureError as error:
            self.note(f"kick ratio not measured: {error}")

        # each tap's rise after the reference pin's rise, over the cycles from the flag, before the kick disturbs them
        offsets = []
        for name in TAP_NAMES:
            rises = [rise for rise in edges(taps, name, +1) if at <= rise <= at + IDLE_CYCLES * PERIOD]
            if not rises:
                raise MeasureError(f"{name} does not rise in the cycles from the flag")
            offsets.append(measure.circular_mean([rise - measure.last_before(ref_rises, rise) for rise in rises], PERIOD))
        result["offsets"] = offsets
        self.figure("code0_offset_ps", offsets[-1] * 1e12)
        return result

    # conversion phase

    def plan(self, offsets, delays, start, ref_edges):
        """Hit pin edges: clusters within 18 ps of four tap crossings (the wrap among them), the rest spread over
        the codes; rising and falling edges alternate at least GAP apart."""
        rng = np.random.default_rng(SEED)
        position = [offsets[-1] - PERIOD] + offsets

        def at(x):
            whole = int(np.floor(x)) % measure.TAPS
            return position[whole] + (x - np.floor(x)) * (position[whole + 1] - position[whole])

        # The conversion deck's loop settles to a control a few mV from the lock deck's, so its far taps lag the
        # lock deck's by up to 25 ps once the hits start; the clusters span 36 ps to keep hits on the crossings.
        shifts = np.array([-18, -12, -6, 0, 6, 12, 18]) * 1e-12
        # clusters a quarter period apart, so that both edges of one cycle can take a cluster hit each half
        wanted = {+1: [at(0) + s for s in shifts] + [at(16) + s for s in shifts],
                  -1: [at(8) + s for s in shifts] + [at(24) + s for s in shifts]}
        for edge, first in ((+1, 1), (-1, 2)):
            codes = np.arange(first, measure.TAPS, 3)[:HITS - len(wanted[edge])]
            wanted[edge] += [at(code + rng.uniform(0.1, 0.9)) for code in codes]
        schedule, now, edge = [], start, +1
        delay = {+1: delays[0], -1: delays[1]}
        while wanted[+1] or wanted[-1]:
            best = None
            for index, phase in enumerate(wanted[edge]):
                times = [ref + phase - delay[edge] for ref in ref_edges]
                later = [time for time in times if time >= now + GAP]
                if later and (best is None or later[0] < best[0]):
                    best = (later[0], index)
            if best is None:
                raise MeasureError("the reference edges end before the hits are placed")
            schedule.append((best[0], edge))
            wanted[edge].pop(best[1])
            now, edge = best[0], -edge
        return schedule

    def hits_deck(self, locked, schedule):
        """The conversion deck for the hit pin edges in schedule, en falling after the last."""
        t_en_fall = en_fall(schedule)
        t_stop = t_en_fall + 10e-9
        _, source = self.reference(1e-9, t_stop + PERIOD, -1)
        hit_points = [(0, 0)]
        for time, edge in schedule:
            before, after = (0, 1) if edge > 0 else (1, 0)
            hit_points += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
        en_points = [(0, 0), (2e-9, 0), (2e-9 + EDGE, 1), (t_en_fall - EDGE / 2, 1), (t_en_fall + EDGE / 2, 0)]

        extra = source + pwl("vhit_pin hit_src", hit_points) + pwl("ven_pin en_src", en_points)
        extra += f'.model search_logic d_cosim simulation="ivlng" sim_args=["./search_locked.vvp", "+code={locked["code"]}"] delay=1p\n'
        parameters = {"t_step": 10e-12, "t_stop": t_stop, "t_max": 20e-12, "vctrl_start": locked["vctrl"], "vref_start": locked["vref"],
                      "code": locked["code"]}
        return self.prepare("hits", "tdc_hits.sp", parameters, extra)

    def conversion(self, locked, delays):
        # hits wait some 80 ns after the idle window, while the loop settles from the lock deck's control to its
        # own (about 6 mV lower at slow_cold)
        t_idle, t_hits = 30e-9, 110e-9
        ref_edges, _ = self.reference(1e-9, 500e-9, -1)
        # gear stopped on 'timestep too small' at fast_hot, at a leading register's decision on a hit planned right on
        # a tap crossing, and ran through with every hit 1 ps later; signoff voids any run in which ngspice stopped, so
        # every hit is placed 1 ps after its plan
        schedule = [(time + HIT_SHIFT, edge) for time, edge in self.plan(locked["offsets"], delays, t_hits, ref_edges)]
        deck = self.hits_deck(locked, schedule)
        self.simulate(deck)
        t_en_fall = en_fall(schedule)
        folder = deck.parent
        faults = measure.operating_point_faults((folder / "tdc_hits.log").read_text(errors="replace"))
        if faults:
            raise MeasureError("the conversion deck's operating point was not found directly: " + "; ".join(faults[:3]))
        pins = measure.read_wrdata(folder / "hits_pins.txt", HIT_PINS)
        taps = measure.read_wrdata(folder / "hits_taps.txt", TAP_NAMES)
        snaps = measure.read_wrdata(folder / "hits_snap.txt", [f"snap_r{k}" for k in range(32)] + [f"snap_f{k}" for k in range(32)])
        half = self.vdd / 2
        edges = self.edges

        tap_rises = {name: edges(taps, name, +1) for name in TAP_NAMES}
        tap1, tap32 = tap_rises["tap1"], tap_rises["tap32"]
        supply = -pins["supply"]

        # start state: the lock phase's vctrl, vref and code still held as the idle window opens, since the deck's
        # initial conditions force both nodes at time 0, and every tap running before the idle window ends
        for name in ("vctrl", "vref"):
            held = float(np.interp(t_idle, pins["time"], pins[name]))
            self.figure(f"{name}_drift_mv", (held - locked[name]) * 1e3)
            if abs(held - locked[name]) > START_TOLERANCE:
                raise MeasureError(f"{name} is at {held:.4f} V as the idle window opens, not at the lock phase's "
                                   f"{locked[name]:.4f} V")
        code = sum(int(np.interp(t_idle, pins["time"], pins[f"bank{bit}"]) > half) << bit for bit in range(3))
        if code != locked["code"]:
            raise MeasureError(f"the bank holds code {code}, not the lock phase's {locked['code']}")
        idle_end = t_idle + CONVERSION_IDLE_CYCLES * PERIOD
        stalled = [name for name, rises in tap_rises.items() if sum(t_idle <= time <= idle_end for time in rises) < CONVERSION_IDLE_CYCLES - 1]
        if stalled:
            raise MeasureError(f"taps {', '.join(stalled)} do not run in the idle window")

        # idle window: phase error and power
        errors = measure.phase_errors(tap1, tap32, t_idle, CONVERSION_IDLE_CYCLES)
        self.figure("phase_error_conversion_ps", float(np.mean(errors)) * 1e12)
        idle = measure.mean_power(pins["time"], supply, self.vdd, t_idle, t_idle + CONVERSION_IDLE_CYCLES * PERIOD)
        self.figure("idle_power_uw", idle * 1e6)

        # hits
        results, near, bubbles, settles = [], 0, 0, []
        all_tap_rises = np.sort(np.concatenate([np.array(times) for times in tap_rises.values()]))
        hit_edges = {+1: edges(pins, "hit", +1), -1: edges(pins, "hit", -1)}
        for bank, clock, edge in (("r", "hclk_r", +1), ("f", "hclk_f", -1)):
            clocks = [time for time in edges(pins, clock, +1) if time > t_hits]
            planned = [time for time, kind in schedule if kind == edge]
            if len(clocks) != len(planned):
                raise MeasureError(f"{len(planned)} hit edges were sent to bank {bank} and it clocked {len(clocks)} times")
            bank_pins = [snaps[f"snap_{bank}{k}"] for k in range(32)]
            for when in clocks:
                # the snapshot pins are settled once the last of them has crossed half the supply, counted from the
                # hit pin's edge, up to the bank's next hit (or en falling, for its last)
                pin = measure.last_before(hit_edges[edge], when)
                following = next((time for time in hit_edges[edge] if time > pin), t_en_fall)
                settle = measure.last_change(snaps["time"], bank_pins, half, pin, following)
                settles.append(settle)
                bits = [int(np.interp(when + READ_AFTER, snaps["time"], values) > half) for values in bank_pins]
                code, transitions = measure.decode(bits)
                bubbles += transitions != 2
                known = when - measure.last_before(tap32, when)
                error = measure.hit_error(code, known, PERIOD)
                results.append((bank, when, code, known, error))
                near += float(np.min(np.abs(all_tap_rises - when))) <= NEAR_TAP
                shown = "bubble" if error is None else f"{error:+.3f}"
                print(f"hit {bank} at {when * 1e9:9.4f} ns: snapshot {''.join(map(str, bits))} code {code} "
                      f"known {known / LSB:7.3f} LSB error {shown}, settled {settle * 1e9:.3f} ns after the hit pin", flush=True)
        self.figure("bubbles", bubbles)
        self.figure("snapshot_settle_ns", max(settles) * 1e9)
        self.figure("near_tap_hits", near)
        valid = [error for *_, error in results if error is not None]
        if len(valid) == len(results):
            self.figure("max_error_lsb", measure.worst(valid)[0])
        else:
            self.note(f"{len(results) - len(valid)} snapshots did not decode, so max_error_lsb is not given")

        # coarse count: the chip's counters latch on both reference edges and the fine code picks the stable one
        ref_rises, ref_falls = edges(pins, "ref", +1), edges(pins, "ref", -1)
        delays_by_bank = {"r": delays[0], "f": delays[1]}
        coarse_errors = 0
        for bank, when, code, known, error in results:
            if code is None:
                continue
            pin = measure.last_before(hit_edges[+1 if bank == "r" else -1], when)
            offset = locked["offsets"][-1] - delays_by_bank[bank]
            phase = offset + (code + 0.5) * LSB
            rises = sum(time <= pin for time in ref_rises)
            falls = sum(time <= pin for time in ref_falls)
            if PERIOD / 4 <= phase % PERIOD < 3 * PERIOD / 4:
                cycle = rises - 1 - int(np.floor(phase / PERIOD))
            else:
                cycle = falls - 1 - int(np.floor((phase - PERIOD / 2) / PERIOD))
            stamp = ref_rises[cycle] + phase if 0 <= cycle < len(ref_rises) else float("inf")
            coarse_errors += abs(stamp - pin) > PERIOD / 4
        self.figure("coarse_errors", coarse_errors)

        # power with hits at 2 MHz
        first, last = schedule[0][0] - 1e-9, schedule[-1][0] + 3e-9
        energy = measure.window_energy(pins["time"], supply, self.vdd, first, last) - idle * (last - first)
        self.figure("hit_energy_pj", energy / HITS * 1e12)
        # the search logic draws no current in ngspice, so its locked share comes from the flow's power report
        analog = measure.hit_power(idle, [energy / HITS]) * 1e6
        self.figure("power_without_logic_uw", analog)
        self.figure("power_uw", analog + self.logic_power)

        # release
        lock_falls = [time for time in edges(pins, "lock", -1) if time > t_en_fall]
        hold_rises = [time for time in edges(pins, "hold", +1) if time > t_en_fall]
        self.figure("release_errors", int(not lock_falls) + int(not hold_rises))


def en_fall(schedule):
    """When en falls in the conversion deck: once the last hit's snapshot has been read."""
    return schedule[-1][0] + READ_AFTER + 3e-9


def pwl(name, points):
    body = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return f"{name} 0 pwl({body})\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.tdc")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true", help="measure again the waveforms of finished decks")
    parser.add_argument("--lock-only", action="store_true", help="stop after the lock deck, while the loop is designed")
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build" / "runs" / f"tdc.{args.corner}"
    bench = Bench(args.corner, folder)
    bench.reuse = args.reuse
    start = os.times()
    status = 0
    try:
        bench.logic_power = flow.recorded_power()
        delays = bench.hit_clock()
        locked = bench.lock()
        if not args.lock_only:
            bench.conversion(locked, delays)
    except (spice.SpiceError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {spice.children_cpu(start) / 60:.2f}")
    if status == 0 and not args.lock_only:
        print(f"note: power_uw adds the search logic's locked power at the typical corner, {bench.logic_power:.4g} uW, "
              "recorded from the stock flow's power report of the routed netlist (python3 -m lector.flow --record)")
    return status


if __name__ == "__main__":
    sys.exit(main())
