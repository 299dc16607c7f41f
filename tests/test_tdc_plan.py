import numpy as np
import pytest

from lector import tdc
from lector.measure import MeasureError

OFFSETS = [0.5e-9 + k * tdc.LSB for k in range(1, 33)]
REFS = [1e-9 + n * tdc.PERIOD for n in range(80)]


def plan(delays=(200e-12, 230e-12)):
    bench = object.__new__(tdc.Bench)
    return bench.plan([offset % tdc.PERIOD for offset in OFFSETS], delays, 100e-9, REFS)


def test_plan_alternates_edges_with_gaps():
    schedule = plan()
    kinds = [kind for _, kind in schedule]
    assert kinds.count(+1) == tdc.HITS and kinds.count(-1) == tdc.HITS
    assert kinds == [+1, -1] * tdc.HITS
    times = [time for time, _ in schedule]
    assert min(np.diff(times)) >= tdc.GAP
    assert times[0] >= 100e-9 + tdc.GAP


def test_plan_places_clusters_on_tap_crossings():
    delays = (200e-12, 230e-12)
    schedule = plan(delays)
    crossings = np.array([ref + offset for ref in REFS for offset in OFFSETS])
    near = 0
    for time, kind in schedule:
        clock = time + (delays[0] if kind > 0 else delays[1])
        near += np.min(np.abs(crossings - clock)) <= 5e-12
    # each cluster holds one edge on the crossing and two within 6 ps of it
    assert near >= 4


def test_plan_fails_when_reference_ends():
    bench = object.__new__(tdc.Bench)
    with pytest.raises(MeasureError):
        bench.plan(OFFSETS, (2e-10, 2e-10), 100e-9, REFS[:12])


class Stop(Exception):
    pass


def test_conversion_places_every_hit_a_fixed_shift_after_its_plan(monkeypatch, tmp_path):
    bench = object.__new__(tdc.Bench)
    (tmp_path / "tdc_hits.log").write_text("")
    built = []

    def hits_deck(locked, schedule):
        built.append([time for time, _ in schedule])
        return tmp_path / "tdc_hits.sp"

    def stop(*_):
        raise Stop

    bench.hits_deck, bench.simulate = hits_deck, lambda deck: None
    bench.reference = lambda *_: (REFS, "")
    monkeypatch.setattr(tdc.measure, "operating_point_faults", stop)
    locked = {"offsets": [offset % tdc.PERIOD for offset in OFFSETS]}
    with pytest.raises(Stop):
        bench.conversion(locked, (200e-12, 230e-12))
    planned = [time for time, _ in bench.plan(locked["offsets"], (200e-12, 230e-12), 110e-9, REFS)]
    assert len(built) == 1
    assert np.allclose(np.subtract(built[0], planned), 1e-12, atol=1e-15)
