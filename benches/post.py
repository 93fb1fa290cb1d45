#!/usr/bin/env python3
"""Post-processing of the jinpeak-rx benches: reads what a deck wrote in its run
folder ($SIGNOFF_DIR, else the current folder) and prints the bench's figures as
`name = number`. The definitions are in measure.py.

    python3 benches/post.py BENCH      BENCH: ac psrr noise tia_loop dac cal powerup

Exits non-zero, printing why, when a file is missing or a figure cannot be taken.
"""
import os
import pathlib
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


def noise() -> dict:
    _, z = load("zt1.dat")
    f, d = load("noise.dat")
    zt1 = float(abs(z["zt"][0]))
    return {"irn_na": 1e9 * m.irn_a(f, d["onoise_spectrum"], zt1)}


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
    t, d = load("powerup.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fig = m.cal_figures(t, d["vdiff"], d["v(clk)"], d["v(rst_n)"], d["v(done)"], d["ivdd"], vdd)
    return {
        "residual_mv": fig["residual_mv"],
        "residual_settled_mv": 1e3 * m.window_mean(t, np.abs(d["vdiff"]), t[-1] - 200e-9, t[-1]),
        "done_cycles": fig["done_cycles"],
    }


BENCHES = {"ac": ac, "psrr": psrr, "noise": noise, "tia_loop": tia_loop, "dac": dac, "cal": cal, "powerup": powerup}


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
