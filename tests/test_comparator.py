"""The comparator bench's measurement code on synthetic data with known answers."""
import numpy as np
import pytest

import comparator as c
import measure as m


def search(trip: float, span: float = 16e-3, steps: int = 12) -> list[tuple[float, int]]:
    """The bench's binary search against an ideal comparator that decides 1 above trip."""
    lo, hi, trials = -span, span, []
    for _ in range(steps):
        x = (lo + hi) / 2
        d = int(x > trip)
        trials.append((x, d))
        lo, hi = (lo, x) if d else (x, hi)
    return trials


@pytest.mark.parametrize("trip", [1.234e-3, -1.234e-3, 0.4e-3, -9.87e-3])
def test_trip_point_known(trip):
    assert c.trip_point(search(trip)) == pytest.approx(trip, abs=8e-6)


def test_trip_point_order_free():
    trials = search(2.5e-3)
    assert c.trip_point(trials[::-1]) == c.trip_point(trials)


def test_trip_point_outside_search():
    with pytest.raises(m.MeasureError):
        c.trip_point(search(20e-3))
    with pytest.raises(m.MeasureError):
        c.trip_point(search(-20e-3))


def test_trip_point_bad_input():
    with pytest.raises(m.MeasureError):
        c.trip_point([])
    with pytest.raises(m.MeasureError):
        c.trip_point([(1e-3, 0), (-1e-3, 1)])  # decided 1 below a 0: not monotonic
    with pytest.raises(m.MeasureError):
        c.trip_point([(1e-3, 2), (-1e-3, 0)])


def runs(tau: float, amplitude: float, t0: float = 40e-9):
    """Step and hold runs on different time grids; both carry the same decaying kick."""
    ts = np.linspace(0, 100e-9, 1001)
    th = np.linspace(0, 100e-9, 737)

    def kick(t):
        return 0.02 * np.exp(-np.maximum(t - 30e-9, 0) / 5e-9) * (t > 30e-9)

    ys = kick(ts) + amplitude * (1 - np.exp(-np.maximum(ts - t0, 0) / tau))
    return ts, ys, th, kick(th)


@pytest.mark.parametrize("tau", [4e-9, 8e-9, 16e-9])
def test_step_tau_known(tau):
    ts, ys, th, yh = runs(tau, 2e-3)
    assert c.step_tau(ts, ys, th, yh, 40e-9, 2e-3) == pytest.approx(tau, rel=0.02)


def test_step_tau_wrong_sign():
    ts, ys, th, yh = runs(8e-9, -2e-3)
    with pytest.raises(m.MeasureError):
        c.step_tau(ts, ys, th, yh, 40e-9, 2e-3)


def test_step_tau_too_slow():
    ts, ys, th, yh = runs(200e-9, 2e-3)
    with pytest.raises(m.MeasureError):
        c.step_tau(ts, ys, th, yh, 40e-9, 2e-3)


def test_step_tau_bad_input():
    ts, ys, th, yh = runs(8e-9, 2e-3)
    with pytest.raises(m.MeasureError):
        c.step_tau(ts[:1], ys[:1], th, yh, 40e-9, 2e-3)
    with pytest.raises(m.MeasureError):
        c.step_tau(ts, ys + 1e-3, th, yh, 40e-9, 2e-3)  # the runs differ before the step
    with pytest.raises(m.MeasureError):
        c.step_tau(ts, ys, th, yh, 150e-9, 2e-3)


def test_value_missing():
    assert c.value("offset_mv = 1.5\n", "offset_mv") == 1.5
    with pytest.raises(c.BenchError):
        c.value("offset_mv = 1.5\n", "tau")
