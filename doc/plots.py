#!/usr/bin/env python3
"""The datasheet's curves at the typical corner, from the bench runs' own data files.

Reads the folders that `signoff sim signoff/rx.toml BENCH --corner tt --samples 0` leaves
(build/signoff/rx.sim.BENCH/spec/BENCH/tt/) and writes small PNGs into doc/:
  zt_tt.png        |Zt| of the calibrated channel and of its resistor-loaded reference
                   (benches ac and ac_rload)
  tia_loop_tt.png  Bode plot of the main TIA's loop gain (bench tia_loop)
  cal_tt.png       the calibration transient: Vdiff, done (bench cal)
Run `make plots` (which runs those benches first). The PNGs are generated files.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402


def run(bench: str) -> pathlib.Path:
    d = ROOT / f"build/signoff/rx.sim.{bench}/spec/{bench}/tt"
    if not d.is_dir():
        sys.exit(f"no tt run of {bench}: run `signoff sim signoff/rx.toml {bench} --corner tt --samples 0`")
    return d


def main() -> int:
    out = ROOT / "doc"
    f, d = m.read_wrdata(run("ac") / "ac.dat")
    fr, dr = m.read_wrdata(run("ac_rload") / "ref.dat")
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    ax.semilogx(f, m.db(d["zt"]), label=f"active-inductor loads, bw {m.bw_hz(f, d['zt']) / 1e6:.0f} MHz")
    ax.semilogx(fr, m.db(dr["zt"]), "--", label=f"rppd loads (reference), bw {m.bw_hz(fr, dr['zt']) / 1e6:.0f} MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.set_ylim(m.db(d["zt"]).max() - 25, m.db(d["zt"]).max() + 3)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Transimpedance at tt (benches ac, ac_rload)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "zt_tt.png")

    rl = run("tia_loop")
    f, dv = m.read_wrdata(rl / "tv.dat")
    _, di = m.read_wrdata(rl / "ti.dat")
    tv = -dv["v(fb)"] / dv["v(pd)"]
    ti = di["i(vinj)"] / (1 - di["i(vinj)"])
    t = m.loop_gain_tian(tv, ti)
    pm = m.phase_margin_deg(f, t)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    a1.semilogx(f, m.db(t))
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a1.grid(True, which="both", lw=0.3)
    a1.set_title(f"Main TIA loop gain at tt (bench tia_loop): phase margin {pm:.1f} deg", fontsize=9)
    a2.semilogx(f, np.degrees(np.unwrap(np.angle(t))))
    a2.axhline(-180, color="k", lw=0.5)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "tia_loop_tt.png")

    t, d = m.read_wrdata(run("cal") / "cal.dat")
    fig, a1 = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    a1.plot(t * 1e9, d["vdiff"] * 1e3, lw=0.8, label="V(outp) - V(outn)")
    a1.set_ylim(-40, 40)
    a1.set_xlabel("time (ns)")
    a1.set_ylabel("mV")
    a2 = a1.twinx()
    a2.plot(t * 1e9, d["v(rst_n)"], "g", lw=0.6, label="rst_n")
    a2.plot(t * 1e9, d["v(done)"], "r", lw=0.6, label="done")
    a2.set_ylabel("V")
    a1.grid(True, lw=0.3)
    a1.set_title("Calibration at tt (bench cal)", fontsize=9)
    fig.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "cal_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
