#!/usr/bin/env python3
"""Post-processing of the pulse bench: the channel's linear output range."""
from __future__ import annotations

import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure as m  # noqa: E402

COMPRESSION_DB = 1.0
SETTLE_FRACTION = 0.05
BASELINE_S = 2e-9
SMALL_SIGNAL_SPREAD_DB = 0.2


@dataclass
class Pulse:
    start: float
    rise: float
    fall: float
    amplitude: float
    charge: float


@dataclass
class Response:
    pulse: Pulse
    baseline: float
    peak: float
    trough: float
    settle: float

    @property
    def ratio(self) -> float:
        return self.peak / self.pulse.amplitude


def find_pulses(t: np.ndarray, i: np.ndarray) -> list[Pulse]:
    """The input pulses, each a run of samples above 1 ppm of the largest.

    start is the last sample before the run, and rise and fall are the half-amplitude crossings.
    The current is positive out of pd and must rise pulse by pulse.
    """
    i = np.asarray(i, dtype=float)
    top = float(np.max(i)) if i.size else 0.0
    if top <= 0:
        raise m.MeasureError("no pulse drawing current out of pd")
    if np.min(i) < -1e-6 * top:
        raise m.MeasureError("the pulse current changes sign: the pulses must draw current out of pd")
    on = i > 1e-6 * top
    edges = np.diff(on.astype(int))
    starts = list(np.nonzero(edges == 1)[0])
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if on[0] or on[-1]:
        raise m.MeasureError("the run starts or ends inside a pulse")
    pulses = []
    for a, b in zip(starts, ends):
        seg = slice(a, b + 1)
        amp = float(np.max(i[seg]))
        half = amp / 2
        k_up = a + int(np.argmax(i[seg] >= half))
        k_down = k_up + int(np.argmax(i[k_up:b + 1] < half))
        rise = t[k_up - 1] + (half - i[k_up - 1]) * (t[k_up] - t[k_up - 1]) / (i[k_up] - i[k_up - 1])
        fall = t[k_down - 1] + (i[k_down - 1] - half) * (t[k_down] - t[k_down - 1]) / (i[k_down - 1] - i[k_down])
        pulses.append(Pulse(float(t[a]), float(rise), float(fall), amp, float(np.trapezoid(i[seg], t[seg]))))
    if len(pulses) < 4:
        raise m.MeasureError(f"{len(pulses)} pulses found; the sweep needs at least 4")
    amps = np.array([p.amplitude for p in pulses])
    if np.any(np.diff(amps) <= 0):
        raise m.MeasureError("the pulse amplitudes must rise through the train")
    return pulses


def settle_time(t: np.ndarray, y: np.ndarray, after: float, band: float) -> float:
    """Time from `after` until |y| stays within `band`, interpolated at the last exit."""
    sel = t >= after
    tt, yy = t[sel], np.abs(y[sel])
    if yy[-1] > band:
        raise m.MeasureError(f"the output is not back within {band * 1e3:.3g} mV of its baseline by {tt[-1]:g} s")
    out = np.nonzero(yy > band)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    tc = tt[k] + (yy[k] - band) * (tt[k + 1] - tt[k]) / (yy[k] - yy[k + 1])
    return float(tc - after)


def responses(t: np.ndarray, vdiff: np.ndarray, pulses: list[Pulse]) -> list[Response]:
    """Each pulse's baseline, peak, trough and settling, settling counted from the input's fall."""
    out = []
    for k, p in enumerate(pulses):
        stop = pulses[k + 1].start if k + 1 < len(pulses) else t[-1]
        pre = (t >= p.start - BASELINE_S) & (t <= p.start)
        if np.count_nonzero(pre) < 2 or p.start - BASELINE_S < t[0]:
            raise m.MeasureError(f"no {BASELINE_S * 1e9:g} ns of baseline before the pulse at {p.start:g} s")
        base = m.window_mean(t, vdiff, p.start - BASELINE_S, p.start)
        win = (t >= p.start) & (t <= stop)
        y = vdiff[win] - base
        peak, trough = float(np.max(y)), float(np.min(y))
        # a response of the wrong sign has no settling of its own; linear_range rejects it
        settle = settle_time(t[win], y, p.fall, SETTLE_FRACTION * peak) if peak > -trough else float("nan")
        out.append(Response(p, base, peak, trough, settle))
    return out


def linear_range(resp: list[Response]) -> tuple[float, float, float, int]:
    """The 1 dB compression point of the peak-to-input ratio, interpolated against log amplitude.

    Returns the input amplitude and output peak there, the small-signal ratio (from the two
    smallest pulses) and the index of the largest pulse inside the range.
    """
    a = np.array([r.pulse.amplitude for r in resp])
    ratio = np.array([r.ratio for r in resp])
    if ratio[0] <= 0 or ratio[1] <= 0 or resp[0].peak < abs(resp[0].trough):
        raise m.MeasureError("the small pulses move Vdiff negative: Zt is defined positive (a swapped sign?)")
    if abs(m.db(ratio[1] / ratio[0])) > SMALL_SIGNAL_SPREAD_DB:
        raise m.MeasureError("the two smallest pulses differ by more than 0.2 dB: "
                             "the sweep starts outside the linear range")
    small = float(np.mean(ratio[:2]))
    dev = m.db(np.maximum(ratio, 1e-30) / small)
    beyond = np.nonzero(np.abs(dev) > COMPRESSION_DB)[0]
    if beyond.size == 0:
        raise m.MeasureError("the output stays within 1 dB of its small-signal ratio over the whole sweep")
    k = int(beyond[0])
    level = COMPRESSION_DB if dev[k] > 0 else -COMPRESSION_DB
    x = (level - dev[k - 1]) / (dev[k] - dev[k - 1])
    la = np.log10(a[k - 1]) + x * (np.log10(a[k]) - np.log10(a[k - 1]))
    a_lin = float(10 ** la)
    return a_lin, a_lin * small * 10 ** (level / 20), small, k - 1


def pulse_figures(t: np.ndarray, vdiff: np.ndarray, isig: np.ndarray) -> dict[str, float]:
    """The pulse bench's figures from Vdiff and the pulse current isig, positive out of pd."""
    if not (np.all(np.isfinite(vdiff)) and np.all(np.isfinite(isig)) and np.all(np.diff(t) > 0)):
        raise m.MeasureError("pulse.dat holds a value that is not a number, or time that does not advance")
    resp = responses(t, vdiff, find_pulses(t, isig))
    a_lin, out_lin, small, k = linear_range(resp)
    shape = resp[k].pulse.charge / resp[k].pulse.amplitude
    return {
        "lin_out_mv": 1e3 * out_lin,
        "lin_in_ua": 1e6 * a_lin,
        "lin_charge_fc": 1e15 * a_lin * shape,
        "zt_pulse_kohm": small / 1e3,
        "settle_ns": 1e9 * resp[k].settle,
        "max_out_mv": 1e3 * resp[-1].peak,
        "overload_settle_ns": 1e9 * resp[-1].settle,
    }


def main() -> int:
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "pulse.dat"
    try:
        t, d = m.read_wrdata(path)
        figures = pulse_figures(t, d["vdiff"], d["isig"])
    except (OSError, KeyError, ValueError) as err:
        print(f"post pulse: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
