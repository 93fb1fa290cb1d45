#!/usr/bin/env python3
"""Post-processing of the plain decks, printing each bench's figures as `name = number`."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure as m  # noqa: E402


def run_dir() -> pathlib.Path:
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def load(name: str):
    return m.read_wrdata(run_dir() / name)


def ac() -> dict:
    f, d = load("ac.dat")
    zt = d["zt"]
    return {
        "zt_dbohm": m.zt_dbohm(f, zt),
        "bw_mhz": m.bw_hz(f, zt) / 1e6,
        "peaking_db": m.peaking_db(f, zt),
    }


def psrr() -> dict:
    f, d = load("psrr.dat")
    return {"ripple_db": m.ripple_db(f, d["vdiff"])}


def gain_stage_roles(cells: pathlib.Path) -> dict[str, str]:
    """The gain stage's devices by role, read by connection because an extraction renumbers them.

    The AI gate resistance (ai_rg) is every MOS gated by vtune and every rppd on an M_L gate.
    """
    text = cells.read_text().lower()
    mt = re.search(r"^\.subckt gain_stage (.*?)^\.ends", text, re.M | re.S)
    if not mt:
        raise m.MeasureError(f"{cells}: no gain_stage subcircuit")
    roles = {}
    for line in mt.group(1).splitlines()[1:]:
        f = line.split()
        if not f or not f[0].startswith("x"):
            continue
        model = next((x for x in f[1:] if "=" not in x and x in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")), "")
        if model.startswith("sg13_lv"):
            ai = f[2] == "vtune"
        elif model == "rppd":
            ai = bool({"gn", "gp"} & set(f[1:3]))
        else:
            ai = False
        roles[f[0]] = "ai_rg" if ai else "gain_stage"
    return roles


def tia_pair_rf(cells: pathlib.Path) -> set[str]:
    """The TIA pair's feedback resistors, read by connection: every rppd with an end off vss (the
    dummies have both ends on it), the segments of RFM and RFR."""
    text = cells.read_text().lower()
    mt = re.search(r"^\.subckt tia_pair (.*?)^\.ends", text, re.M | re.S)
    if not mt:
        raise m.MeasureError(f"{cells}: no tia_pair subcircuit")
    rf = set()
    for line in mt.group(1).splitlines()[1:]:
        f = line.split()
        if len(f) > 3 and f[0].startswith("x") and "rppd" in f[3:] and set(f[1:3]) != {"vss"}:
            rf.add(f[0])
    if not rf:
        raise m.MeasureError(f"{cells}: no feedback rppd in tia_pair")
    return rf


def noise() -> dict:
    _, z = load("zt1.dat")
    f, d = load("noise.dat")
    zt1 = float(abs(z["zt"][0]))
    total, parts = m.read_noise_contributions(run_dir() / "contrib.txt")
    roles = gain_stage_roles(run_dir() / "cells.spice")
    rf = tia_pair_rf(run_dir() / "cells.spice")

    def group_of(path: str) -> str:
        block, _, dev = path.removeprefix("xrx.xcore.").partition(".")
        if block == "xtia":
            return "rf" if dev in rf else "tia"
        if block == "xgs":
            return roles.get(dev, "gain_stage")
        return {"xdac": "dac", "xbias": "bias", "xcmp": "comparator"}.get(block, "other")

    shares = m.noise_shares(total, parts, group_of)
    figures = {"irn_na": 1e9 * m.irn_a(f, d["onoise_spectrum"], zt1)}
    for group in ("rf", "dac", "tia", "ai_rg", "gain_stage", "bias", "comparator", "other"):
        figures[f"share_{group}_pct"] = shares.get(group, 0.0)
    return figures


def tia_loop() -> dict:
    f, dv = load("tv.dat")
    f2, di = load("ti.dat")
    if not np.allclose(f, f2):
        raise m.MeasureError("the two injection runs have different frequencies")
    tv = -dv["v(fb)"] / dv["v(pd)"]
    i_ret = di["i(vinj)"]
    ti = i_ret / (1.0 - i_ret)
    t = m.loop_gain_tian(tv, ti)
    return {
        "pm_deg": m.phase_margin_deg(f, t),
        "loop_dc_db": float(m.db(t[0])),
    }


def dac() -> dict:
    rows = np.loadtxt(run_dir() / "dac.dat", skiprows=1, ndmin=2)
    base = rows[rows[:, 1] == 0]
    fig = m.dac_figures(base[:, 0].astype(int), base[:, 2])
    h = rows[(rows[:, 0] == 16) & (rows[:, 1] == 1)]
    if len(h) != 1:
        raise m.MeasureError("dac.dat lacks the half-step point at code 16")
    v16 = base[base[:, 0] == 16][0, 2]
    # signed, in LSB of the central step: -0.5 when half moves Vdiff down by 1/2 LSB
    fig["half_lsb"] = (h[0, 2] - v16) / (fig["lsb_mv"] / 1e3)
    return fig


def cal() -> dict:
    t, d = load("cal.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return m.cal_figures(t, d["vdiff"], d["v(clk)"], d["v(rst_n)"], d["v(done)"], d["ivdd"], vdd)


def powerup() -> dict:
    """Power-up with en low: done held low until the wake count after en rises, then the residual."""
    t, d = load("powerup.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t_en = m.first_rise(t, d["v(en)"], vdd / 2)
    asleep = t < t_en
    t_done = m.first_rise(t, d["v(done)"], vdd / 2, after=t_en)
    return {
        "done_early": float(d["v(done)"][asleep].max() > vdd / 2),
        "wake_cycles": float(m.rising_edges(t, d["v(clk)"], vdd / 2, t_en, t_done)),
        "residual_mv": 1e3 * m.window_mean(t, np.abs(d["vdiff"]), t_done + 100e-9, t_done + 300e-9),
        "residual_settled_mv": 1e3 * m.window_mean(t, np.abs(d["vdiff"]), t[-1] - 200e-9, t[-1]),
    }


def pdn() -> dict:
    """Powered down: the channel's supply current and its pins, averaged over the last microsecond."""
    t, d = load("pdn.dat")
    start, end = t[-1] - 1e-6, t[-1]
    if t[0] > start:
        raise m.MeasureError("pdn.dat is shorter than its averaging window")
    window = (t >= start) & (t <= end)
    if d["v(cmp_en)"][window].max() > 0.1:
        raise m.MeasureError("the comparator is enabled in the power-down window")
    cmp = d["v(cmp)"][window]
    if not (cmp.max() < 0.1 or cmp.min() > float(os.environ.get("SIGNOFF_VDD", "1.2")) - 0.1):
        raise m.MeasureError("the comparator's output latch is not settled at a rail in the power-down window")
    return {
        "idd_ua": 1e6 * m.window_mean(t, d["ivdd"], start, end),
        "pd_mv": 1e3 * float(d["v(pd)"][window].min()),
        "pd_max_mv": 1e3 * float(d["v(pd)"][window].max()),
        "vout_mv": 1e3 * m.window_mean(t, (d["v(outp)"] + d["v(outn)"]) / 2, start, end),
        "vdiff_mv": 1e3 * m.window_mean(t, d["v(outp)"] - d["v(outn)"], start, end),
    }


def wake() -> dict:
    t, d = load("wake.dat")
    refs = np.loadtxt(run_dir() / "wake_ref.txt", ndmin=1)
    if refs.shape != (5,):
        raise m.MeasureError("wake_ref.txt does not hold the five awake references")
    exits = m.wake_exits(t, d["vdiff"], d["cm"], d["vtune"], d["vb_bleed"], *refs)
    figures = {f"{name}_us": 1e6 * value for name, value in exits.items()}
    figures["ref_peak_mv"] = 1e3 * refs[4]
    return figures


def unity_gain_hz(f: np.ndarray, t: np.ndarray) -> float:
    """First frequency where |T| falls through 0 dB, linear in dB against log f."""
    mag = m.db(t)
    if mag[0] <= 0:
        raise m.MeasureError("loop gain is below 0 dB at the lowest frequency")
    for i in range(1, len(f)):
        if mag[i] <= 0 < mag[i - 1]:
            x = mag[i - 1] / (mag[i - 1] - mag[i])
            return float(10 ** (np.log10(f[i - 1]) + x * (np.log10(f[i]) - np.log10(f[i - 1]))))
    raise m.MeasureError("loop gain never crosses 0 dB in the sweep")


def bias_loop() -> dict:
    # per loop: its data files, the return and forward nodes, the series and probe sources
    loops = {
        "cm": ("cmv.dat", "cmi.dat", "v(vcm)", "v(vcm_in)", "i(vcmv)", "i(vcmf)"),
        "servo": ("tnv.dat", "tni.dat", "v(vtune)", "v(vtune_fb)", "i(vtnv)", "i(vtnf)"),
    }
    figures, failed = {}, []
    for loop, (vfile, ifile, v_ret, v_fwd, i_ret, i_fwd) in loops.items():
        f, dv = load(vfile)
        f2, di = load(ifile)
        if not np.allclose(f, f2):
            raise m.MeasureError(f"the two injection runs of the {loop} loop have different frequencies")
        tv = -dv[v_ret] / dv[v_fwd]
        ti = di[i_ret] / di[i_fwd]
        t = m.loop_gain_tian(tv, ti)
        try:
            pm = m.phase_margin_deg(f, t)
        except m.MeasureError as err:
            failed.append(f"{loop} loop: {err} (DC loop gain {float(m.db(t[0])):.1f} dB)")
            continue
        figures[f"{loop}_pm_deg"] = pm
        figures[f"{loop}_ugf_khz"] = unity_gain_hz(f, t) / 1e3
        # the sweep starts at 10 mHz, far below either loop's pole: its first point is the DC gain
        figures[f"{loop}_dc_db"] = float(m.db(t[0]))
    if failed:
        # the loop that crosses still shows its figures; the bench fails for the other
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise m.MeasureError("; ".join(failed))
    return figures


BENCHES = {"ac": ac, "psrr": psrr, "noise": noise, "tia_loop": tia_loop, "dac": dac, "cal": cal, "powerup": powerup,
           "bias_loop": bias_loop, "pdn": pdn, "wake": wake}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (OSError, KeyError, ValueError) as err:
        print(f"post {argv[1]}: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
