"""Figures of the jinpeak-rx benches from simulated data, in Hz, V, A and s unless a name says otherwise."""
from __future__ import annotations

import math
import re

import numpy as np


class MeasureError(ValueError):
    """A figure that the data cannot give (out of range, no crossing, bad data)."""


def read_wrdata(path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The scale and the vectors of a `wrdata` file written with wr_singlescale and wr_vecnames.

    A vector written as two columns of the same name comes back complex.
    """
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    scale = data[:, 0]
    out: dict[str, np.ndarray] = {}
    i = 1
    while i < len(names):
        name = names[i]
        if i + 1 < len(names) and names[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[name] = data[:, i]
            i += 1
    return scale, out


def _interp_log(f: np.ndarray, y: np.ndarray, at: float) -> float:
    """y at frequency `at`, linear in log f."""
    if not (f[0] <= at <= f[-1]):
        raise MeasureError(f"{at:g} Hz outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(f), y))


def db(x) -> np.ndarray:
    return 20.0 * np.log10(np.abs(x))


def zt_dbohm(f: np.ndarray, zt: np.ndarray, at: float = 1e6) -> float:
    """20 log10 |Zt(at)|, Zt in ohm (AC signal of 1 A)."""
    return _interp_log(f, db(zt), at)


def bw_hz(f: np.ndarray, zt: np.ndarray, ref: float = 1e6) -> float:
    """Lowest frequency above `ref` where |Zt| is 3 dB below |Zt(ref)|, interpolated in dB against log f."""
    mag = db(zt)
    level = _interp_log(f, mag, ref) - 3.0
    idx = np.nonzero(f > ref)[0]
    for i in idx:
        if mag[i] <= level:
            j = i - 1
            if f[j] < ref:  # the crossing lies between ref and the first point above it
                return float(f[i]) if mag[i] == level else _cross(f[j], f[i], _interp_log(f, mag, ref), mag[i], level, ref)
            return _cross(f[j], f[i], mag[j], mag[i], level)
    raise MeasureError(f"|Zt| never falls 3 dB below its {ref:g} Hz value up to {f[-1]:g} Hz")


def _cross(f0, f1, m0, m1, level, f0_override=None) -> float:
    a = math.log10(f0_override if f0_override is not None else f0)
    b = math.log10(f1)
    if m1 == m0:
        return 10 ** b
    t = (level - m0) / (m1 - m0)
    return float(10 ** (a + t * (b - a)))


def peaking_db(f: np.ndarray, zt: np.ndarray, ref: float = 1e6, fmax: float = 10e9) -> float:
    """max over ref..fmax of 20 log10(|Zt(f)| / |Zt(ref)|); 0 when there is none."""
    mag = db(zt)
    base = _interp_log(f, mag, ref)
    sel = (f >= ref) & (f <= fmax)
    if not sel.any():
        raise MeasureError("no points in the peaking range")
    return max(0.0, float(mag[sel].max() - base))


def ripple_db(f: np.ndarray, vdiff: np.ndarray, vsupply: float = 1.0, at: float = 100e6) -> float:
    """20 log10(|V(outp) - V(outn)| / |v_vdd|) at `at`, from an AC sweep with `vsupply` on vdd."""
    return _interp_log(f, db(vdiff), at) - 20.0 * math.log10(abs(vsupply))


def irn_a(f: np.ndarray, onoise: np.ndarray, zt_ref_ohm: float, f1: float = 1e6, f2: float = 2e9) -> float:
    """Input-referred rms noise current over f1..f2, onoise in V/sqrt(Hz) and zt_ref_ohm in ohm."""
    if zt_ref_ohm <= 0:
        raise MeasureError("|Zt| must be positive")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise MeasureError(f"noise sweep {f[0]:g}..{f[-1]:g} Hz does not cover {f1:g}..{f2:g} Hz")
    psd = np.asarray(onoise, dtype=float) ** 2
    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    pp = np.concatenate(([_interp_log(f, psd, f1)], psd[inner], [_interp_log(f, psd, f2)]))
    return math.sqrt(float(np.trapezoid(pp, ff))) / zt_ref_ohm


def loop_gain_tian(tv: np.ndarray, ti: np.ndarray) -> np.ndarray:
    """Loop gain from the two injection ratios, positive real at DC for negative feedback.

    tv = -v(return side) / v(forward side) with a series voltage injected, and
    ti = i(into the return side) / i(into the forward side) with a shunt current injected.
    """
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin_deg(f: np.ndarray, t: np.ndarray) -> float:
    """180 + phase of T where |T| first falls through 0 dB, unwrapped from the lowest frequency."""
    mag = db(t)
    if mag[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    ph = np.degrees(np.unwrap(np.angle(t)))
    for i in range(1, len(f)):
        if mag[i] <= 0 < mag[i - 1]:
            x = (0 - mag[i - 1]) / (mag[i] - mag[i - 1])
            phc = ph[i - 1] + x * (ph[i] - ph[i - 1])
            return float(180.0 + phc)
    raise MeasureError("loop gain never crosses 0 dB in the sweep")


def window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] (trapezoid on the simulator's own steps)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    yy = np.interp(grid, t, y)
    return float(np.trapezoid(yy, grid) / (t1 - t0))


def first_rise(t: np.ndarray, y: np.ndarray, level: float, after: float = 0.0) -> float:
    """Time of the first rising crossing of `level` after `after`, interpolated."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if y[i - 1] < level <= y[i]:
            return float(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
    raise MeasureError(f"no rising crossing of {level:g} after {after:g} s")


def rising_edges(t: np.ndarray, y: np.ndarray, level: float, t0: float, t1: float) -> int:
    """Rising crossings of `level` in (t0, t1]."""
    above = y >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return int(np.count_nonzero((t[rises] > t0) & (t[rises] <= t1)))


def cal_figures(t, vdiff, clk, rst_n, done, ivdd, vdd: float) -> dict[str, float]:
    """The cal bench's figures from one transient, ivdd being positive out of the supply."""
    half = vdd / 2.0
    t_rel = first_rise(t, rst_n, half)
    t_done = first_rise(t, done, half, after=t_rel)
    w0, w1 = t_done + 100e-9, t_done + 300e-9
    # a clock edge and done rise together; done follows its edge by the logic's delay
    edges = rising_edges(t, clk, half, t_rel, t_done)
    return {
        "residual_mv": 1e3 * window_mean(t, np.abs(vdiff), w0, w1),
        "done_cycles": float(edges),
        "pretrim_mv": 1e3 * window_mean(t, vdiff, t_rel - 50e-9, t_rel),
        "power_mw": 1e3 * vdd * window_mean(t, ivdd, w0, w1),
    }


# wake criteria: en rises at WAKE_T0, test pulses follow every WAKE_PERIOD from WAKE_FIRST
WAKE_T0, WAKE_FIRST, WAKE_PERIOD = 100e-9, 1.1e-6, 2e-6
WAKE_MASK, WAKE_PULSE = 100e-9, 50e-9
WAKE_HOLD = 5e-6


def wake_exits(t, vdiff, cm, vtune, vb_bleed, ref_vdiff, ref_cm, ref_vtune, ref_vb_bleed, ref_peak,
               band_v=10e-3, band_rel=0.02, band_peak=0.05) -> dict[str, float]:
    """Last time after en rises at which each wake criterion is outside its band, and their latest.

    The levels are judged outside the 100 ns after each test pulse; a pulse whose peak (from the
    level just before it) is off the awake peak by more than band_peak fails at its start. Every
    criterion must then hold for WAKE_HOLD before the run ends.
    """
    if ref_peak == 0 or ref_vtune == 0 or ref_vb_bleed == 0:
        raise MeasureError("a zero awake reference")
    if t[0] > WAKE_T0 or t[-1] < WAKE_FIRST + WAKE_PERIOD:
        raise MeasureError(f"the wake run covers {t[0]:g}..{t[-1]:g} s")
    starts = np.arange(WAKE_FIRST, t[-1] - WAKE_PULSE, WAKE_PERIOD)
    masked = np.zeros(len(t), bool)
    for tp in starts:
        masked |= (t >= tp) & (t < tp + WAKE_MASK)
    judged = (t >= WAKE_T0) & ~masked

    def last_out(deviation, band):
        out = judged & (deviation > band)
        return float(t[out][-1]) - WAKE_T0 if out.any() else 0.0

    exits = {
        "wake_diff": last_out(np.abs(vdiff - ref_vdiff), band_v),
        "wake_cm": last_out(np.abs(cm - ref_cm), band_v),
        "wake_vtune": last_out(np.abs(vtune / ref_vtune - 1), band_rel),
        "wake_bleed": last_out(np.abs(vb_bleed / ref_vb_bleed - 1), band_rel),
    }
    pulse_exit = 0.0
    for tp in starts:
        base = float(np.interp(tp - 0.1e-9, t, vdiff))
        inside = (t >= tp) & (t <= tp + WAKE_PULSE)
        swing = vdiff[inside] - base
        peak = swing[np.argmax(np.abs(swing))]
        if abs(peak / ref_peak - 1) > band_peak:
            pulse_exit = tp - WAKE_T0
    exits["wake_pulse"] = pulse_exit
    exits["wake"] = max(exits.values())
    if t[-1] - WAKE_T0 - exits["wake"] < WAKE_HOLD:
        raise MeasureError(f"the run ended {1e6 * (t[-1] - WAKE_T0 - exits['wake']):.2f} us after the last exit, "
                           f"before every criterion had held for {1e6 * WAKE_HOLD:g} us")
    return exits


def dac_figures(codes: np.ndarray, vdiff: np.ndarray) -> dict[str, float]:
    """LSB, worst DNL in LSB and monotonicity (1 or 0) of a sweep over codes 0..31."""
    codes = np.asarray(codes)
    v = np.asarray(vdiff, dtype=float)
    order = np.argsort(codes)
    codes, v = codes[order], v[order]
    if not np.array_equal(codes, np.arange(32)):
        raise MeasureError("the DAC sweep must hold codes 0..31 once each")
    lsb = abs(v[24] - v[8]) / 16.0
    if lsb == 0:
        raise MeasureError("zero DAC step")
    steps = np.diff(v)
    sign = np.sign(v[24] - v[8])
    dnl = steps * sign / lsb - 1.0
    return {
        "lsb_mv": 1e3 * lsb,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "monotonic": float(np.all(steps * sign > 0)),
    }


def search_code(vdiff_of_code, half_lsb_on: bool = True) -> int:
    """The search rule's final code, decided ideally on vdiff_of_code(code, half), the DC Vdiff."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        if vdiff_of_code(trial, 1 if half_lsb_on else 0) < 0:
            code = trial
    return code


def read_noise_contributions(path) -> tuple[float, dict[str, float]]:
    """The integrated output noise and each device's part, in V rms, from `print all` of the noise plot.

    Devices are keyed by instance path (xrx.xcore.xtia.xrfm), with their own sources (idid, igig)
    left in their totals.
    """
    total, parts = None, {}
    with open(path) as fh:
        for line in fh:
            mt = re.match(r"^onoise_total(?:_n\.(\S+?)\.n(?:sg13_lv_[np]mos|r1))? = (\S+)$", line.strip())
            if not mt:
                continue
            if mt.group(1) is None:
                total = float(mt.group(2))
            else:
                parts[mt.group(1)] = float(mt.group(2))
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no integrated output noise")
    if not parts:
        raise MeasureError(f"{path}: no device contributions")
    return total, parts


def noise_shares(total: float, parts: dict[str, float], group_of) -> dict[str, float]:
    """Each group's percentage of the output noise power, group_of(path) naming a device's group."""
    shares: dict[str, float] = {}
    for path, v in parts.items():
        group = group_of(path)
        shares[group] = shares.get(group, 0.0) + 100.0 * v * v / (total * total)
    return shares
