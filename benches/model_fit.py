"""Fits of the Verilog-A model's parameters to the block benches' responses, in Hz, V and A."""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

FIT_BAND_HZ = (1e6, 2e9)

# a fit whose residual exceeds these over the band has the wrong form or the wrong data
MAX_RMS_DB = 0.3
MAX_RMS_DEG = 3.0


class FitError(ValueError):
    """Data that the model's form cannot be fitted to."""


def tia_response(f, zt_ohm, f_tia_hz, f_tia2_hz):
    s = 1j * np.asarray(f, dtype=float)
    return zt_ohm / ((1 + s / f_tia_hz) * (1 + s / f_tia2_hz))


def gain_stage_response(f, gain, f_p_hz, q_p, f_z_hz):
    s = 1j * np.asarray(f, dtype=float)
    x = s / f_p_hz
    return gain * (1 + s / f_z_hz) / (1 + x / q_p + x * x)


def channel_response(f, p: dict):
    """The model's Zt(f) from its parameters (the TIA's DC gain folded into zt_ohm)."""
    return (tia_response(f, p["zt_ohm"], p["f_tia_hz"], p["f_tia2_hz"])
            * gain_stage_response(f, 1.0, p["f_p_hz"], p["q_p"], p["f_z_hz"]))


def check_response(f, h, name: str, band=FIT_BAND_HZ) -> tuple[np.ndarray, np.ndarray]:
    """The response's points inside the band; fails on data that is not a sweep over it."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 20:
        raise FitError(f"{name}: {f.shape} frequencies for {h.shape} values")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise FitError(f"{name}: values that are not finite")
    if not np.iscomplexobj(h):
        raise FitError(f"{name}: the response must be complex (magnitude and phase)")
    if np.any(np.diff(f) <= 0):
        raise FitError(f"{name}: frequencies not increasing")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise FitError(f"{name}: sweep {f[0]:g}..{f[-1]:g} Hz does not cover {band[0]:g}..{band[1]:g} Hz")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    f, h = f[sel], h[sel]
    if np.any(h == 0):
        raise FitError(f"{name}: zero response in the band")
    # the channel's blocks are non-inverting as their benches define them
    if h[0].real <= 0 or abs(math.degrees(np.angle(h[0]))) > 10:
        raise FitError(f"{name}: phase {math.degrees(np.angle(h[0])):.1f} deg at {f[0]:g} Hz, not near 0")
    return f, h


def _fit_shape(f, h, shape, starts, lower, upper, name):
    """Least squares of log(shape/h) (log magnitude and phase alike) over the points, with the
    low-frequency gain fixed to the first point's: the fitted block keeps its |H(1 MHz)|."""
    lo, hi = np.log(lower), np.log(upper)

    def full(lp):
        p = np.exp(lp)
        return abs(h[0]) / abs(shape(f[:1], *p)[0]), p

    def residual(lp):
        k, p = full(lp)
        r = np.log(k * shape(f, *p) / h)
        return np.concatenate([r.real, r.imag])

    best = None
    for start in starts:
        r = least_squares(residual, np.clip(np.log(start), lo, hi), bounds=(lo, hi), x_scale=1.0,
                          xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if best is None or r.cost < best.cost:
            best = r
    if best is None or not best.success:
        raise FitError(f"{name}: the fit did not converge")
    k, p = full(best.x)
    r = residual(best.x)
    n = len(f)
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(r[:n] ** 2))
    rms_deg = math.degrees(math.sqrt(np.mean(r[n:] ** 2)))
    if rms_db > MAX_RMS_DB or rms_deg > MAX_RMS_DEG:
        raise FitError(f"{name}: residual {rms_db:.3f} dB, {rms_deg:.2f} deg rms over the band")
    return k, p, rms_db, rms_deg


def corner_hz(f, h) -> float:
    """First frequency where |h| is 3 dB below its first point, else the last frequency."""
    mag = 20 * np.log10(np.abs(h))
    below = np.nonzero(mag <= mag[0] - 3)[0]
    return float(f[below[0]] if len(below) else f[-1])


def fit_tia(f, zt, band=FIT_BAND_HZ) -> dict:
    """Zt of the TIA pair (V(tia_m) - V(tia_r) over the signal current) as two real poles."""
    f, zt = check_response(f, zt, "tia", band)
    fc = corner_hz(f, zt)
    starts = [(fc, 10 * fc), (1.2 * fc, 4 * fc), (fc, 30 * fc)]
    k, (p1, p2), rms_db, rms_deg = _fit_shape(
        f, zt, lambda ff, a, b: tia_response(ff, 1.0, a, b), starts,
        lower=(1e6, 1e6), upper=(1e12, 1e12), name="tia")
    p1, p2 = sorted((p1, p2))
    return {"zt_tia_ohm": k, "f_tia_hz": p1, "f_tia2_hz": p2, "tia_rms_db": rms_db, "tia_rms_deg": rms_deg}


def fit_gain_stage(f, gain, band=FIT_BAND_HZ) -> dict:
    """V(outp) - V(outn) over its input as the active inductor's pole pair and zero."""
    f, gain = check_response(f, gain, "gain_stage", band)
    fc = corner_hz(f, gain)
    starts = [(0.6 * fc, q, r * 0.6 * fc) for q in (0.5, 0.7, 1.0) for r in (0.5, 1.0, 2.0)]
    k, (fp, q, fz), rms_db, rms_deg = _fit_shape(
        f, gain, lambda ff, a, b, c: gain_stage_response(ff, 1.0, a, b, c), starts,
        lower=(1e6, 0.05, 1e6), upper=(1e12, 20.0, 1e13), name="gain_stage")
    return {"gain": k, "f_p_hz": fp, "q_p": q, "f_z_hz": fz, "gs_rms_db": rms_db, "gs_rms_deg": rms_deg}


def fit_dac(codes, halves, vdiff) -> dict:
    """DC offset versus code: vos_v at code 16, lsb_v by least squares through it, and the
    half step in LSB (signed)."""
    codes = np.asarray(codes, dtype=float)
    halves = np.asarray(halves, dtype=float)
    v = np.asarray(vdiff, dtype=float)
    if not (codes.shape == halves.shape == v.shape) or not np.all(np.isfinite(v)):
        raise FitError("dac: codes, half flags and voltages do not match")
    at16 = (codes == 16) & (halves == 0)
    at16h = (codes == 16) & (halves == 1)
    base = halves == 0
    if at16.sum() != 1 or at16h.sum() != 1 or len(np.unique(codes[base])) < 3:
        raise FitError("dac: need code 16 with and without the half step, and three codes or more")
    vos = float(v[at16][0])
    dc = codes[base] - 16
    lsb = float(np.dot(dc, v[base] - vos) / np.dot(dc, dc))
    if lsb == 0:
        raise FitError("dac: the output does not move with the code")
    worst = float(np.max(np.abs(v[base] - vos - lsb * dc)) / abs(lsb))
    return {"vos_v": vos, "lsb_v": lsb, "half_lsb": float(v[at16h][0] - vos) / lsb, "dac_inl_lsb": worst}


def fit_supply(f, vdiff, chain, at: float = 100e6) -> float:
    """a_vdd, sized so that the model's Vdiff per volt on vdd equals the transistors' at `at`.

    chain is the model's response normalised to 1 at DC, and the sign follows the real part there.
    """
    f = np.asarray(f, dtype=float)
    vdiff = np.asarray(vdiff)
    chain = np.asarray(chain)
    if not (f.shape == vdiff.shape == chain.shape) or not (f[0] <= at <= f[-1]):
        raise FitError("supply: the sweep does not cover the fit frequency")
    if not np.all(np.isfinite(vdiff)):
        raise FitError("supply: values that are not finite")
    lf = np.log10(f)
    r = complex(np.interp(math.log10(at), lf, vdiff.real), np.interp(math.log10(at), lf, vdiff.imag))
    c = complex(np.interp(math.log10(at), lf, chain.real), np.interp(math.log10(at), lf, chain.imag))
    ratio = r / c
    return math.copysign(abs(ratio), ratio.real)
