#!/usr/bin/env python3
"""The datasheet's curves, from the data files of signoff's nominal runs."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import pulse  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (5.5, 3.4)
DPI = 110


class PlotError(Exception):
    pass


class Runs:
    def __init__(self, folders: list[pathlib.Path], name: str):
        for f in folders:
            if not (f / "spec").is_dir():
                raise PlotError(f"{f}: not a signoff run folder (no spec/)")
        self.folders = folders
        self.name = name

    def dir(self, bench: str, corner: str) -> pathlib.Path:
        for f in self.folders:
            d = f / "spec" / bench / corner
            if d.is_dir():
                return d
        raise PlotError(f"no nominal run of {bench} at {corner} in {', '.join(map(str, self.folders))}")

    def read(self, bench: str, corner: str, file: str):
        path = self.dir(bench, corner) / file
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        return m.read_wrdata(path)

    def netlists(self, bench: str, corner: str) -> str:
        cells = self.dir(bench, corner) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: missing")
        extracted = [line[2:].split(",")[0] for line in cells.read_text().splitlines()
                     if line.startswith("* ") and line.endswith(", extracted by Magic")]
        return f"{', '.join(extracted)} extracted, other blocks on schematics" if extracted else "schematics"

    def caption(self, benches: list[str], corners: list[str], netlists: str = "") -> str:
        folders = sorted({show(self.dir(b, c).parents[2]) for b in benches for c in corners})
        netlists = netlists or self.netlists(benches[0], corners[0])
        where = "tt" if corners == ["tt"] else "the five corners"
        return f"{' and '.join(benches)}, nominal runs at {where}, {netlists}; {', '.join(folders)}; {self.name}"


def show(path: pathlib.Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def finish(fig, caption: str, name: str):
    fig.text(0.01, 0.005, caption, fontsize=5.5, color="0.3", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return name, fig


def zt_tt(runs: Runs):
    f, d = runs.read("ac", "tt", "ac.dat")
    fr, dr = runs.read("ac_rload", "tt", "ref.dat")
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.semilogx(f, m.db(d["zt"]), label=f"active-inductor loads, bw {m.bw_hz(f, d['zt']) / 1e6:.0f} MHz")
    ax.semilogx(fr, m.db(dr["zt"]), "--", label=f"rppd loads (reference), bw {m.bw_hz(fr, dr['zt']) / 1e6:.0f} MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.set_ylim(m.db(d["zt"]).max() - 25, m.db(d["zt"]).max() + 3)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Transimpedance at tt", fontsize=9)
    # ac_rload keeps the gain stage's schematic in both of its versions
    caption = runs.caption(["ac", "ac_rload"], ["tt"], f"ac with {runs.netlists('ac', 'tt')}, ac_rload on schematics")
    return finish(fig, caption, "zt_tt.png")


def zt_corners(runs: Runs):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    top = []
    for c in CORNERS:
        f, d = runs.read("ac", c, "ac.dat")
        mag = m.db(d["zt"])
        top.append(mag.max())
        label = (f"{c}: {m.zt_dbohm(f, d['zt']):.1f} dBohm, bw {m.bw_hz(f, d['zt']) / 1e6:.0f} MHz, "
                 f"peaking {m.peaking_db(f, d['zt']):.2f} dB")
        ax.semilogx(f, mag, lw=1, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.set_ylim(max(top) - 30, max(top) + 3)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    ax.set_title("Transimpedance at the five corners", fontsize=9)
    return finish(fig, runs.caption(["ac"], CORNERS), "zt_corners.png")


def ripple_corners(runs: Runs):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f, d = runs.read("psrr", c, "psrr.dat")
        ax.semilogx(f, m.db(d["vdiff"]), lw=1, label=f"{c}: {m.ripple_db(f, d['vdiff']):.1f} dB at 100 MHz")
    ax.axvline(100e6, color="k", lw=0.5, ls=":")
    ax.axhline(-26, color="r", lw=0.6, ls="--", label="limit at 100 MHz, -26 dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|V(outp) - V(outn)| / |v_vdd| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    ax.set_title("Differential output ripple over supply ripple, calibrated", fontsize=9)
    return finish(fig, runs.caption(["psrr"], CORNERS), "ripple_corners.png")


def noise_corners(runs: Runs):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        f, d = runs.read("noise", c, "noise.dat")
        _, z1 = runs.read("noise", c, "zt1.dat")
        fa, da = runs.read("ac", c, "ac.dat")
        if f[0] < fa[0] or f[-1] > fa[-1]:
            raise PlotError(f"the ac sweep at {c} does not cover the noise sweep")
        zt = 10 ** np.interp(np.log10(f), np.log10(fa), np.log10(np.abs(da["zt"])))
        irn = m.irn_a(f, d["onoise_spectrum"], float(abs(z1["zt"][0])))
        ax.loglog(f, 1e12 * d["onoise_spectrum"] / zt, lw=1, label=f"{c}: {1e9 * irn:.0f} nA rms, 1 MHz-2 GHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    ax.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    ax.tick_params(axis="y", which="minor", labelsize=6)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    ax.set_title("Input-referred noise density, .noise estimate (onoise / |Zt(f)|)", fontsize=9)
    return finish(fig, runs.caption(["noise", "ac"], CORNERS), "noise_corners.png")


def tia_loop_tt(runs: Runs):
    f, dv = runs.read("tia_loop", "tt", "tv.dat")
    f2, di = runs.read("tia_loop", "tt", "ti.dat")
    if not np.allclose(f, f2):
        raise PlotError("the two injection runs of tia_loop have different frequencies")
    tv = -dv["v(fb)"] / dv["v(pd)"]
    ti = di["i(vinj)"] / (1 - di["i(vinj)"])
    t = m.loop_gain_tian(tv, ti)
    pm = m.phase_margin_deg(f, t)
    mag, ph = m.db(t), np.degrees(np.unwrap(np.angle(t)))
    k = int(np.nonzero((mag[1:] <= 0) & (mag[:-1] > 0))[0][0])
    fc = 10 ** np.interp(0.0, [mag[k + 1], mag[k]], [np.log10(f[k + 1]), np.log10(f[k])])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=DPI, sharex=True)
    a1.semilogx(f, mag)
    a1.axhline(0, color="k", lw=0.5)
    a1.axvline(fc, color="r", lw=0.6, ls=":")
    a1.set_ylabel("|T| (dB)")
    a1.grid(True, which="both", lw=0.3)
    a1.set_title(f"Main TIA loop gain at tt: crossover {fc / 1e9:.2f} GHz, phase margin {pm:.1f} deg", fontsize=9)
    a2.semilogx(f, ph)
    a2.axhline(-180, color="k", lw=0.5)
    a2.axvline(fc, color="r", lw=0.6, ls=":")
    a2.annotate("", xy=(fc, pm - 180), xytext=(fc, -180), arrowprops={"arrowstyle": "<->", "color": "r", "lw": 0.8})
    a2.text(fc * 1.15, (pm - 360) / 2, f"PM {pm:.1f} deg", color="r", fontsize=7, va="center")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", lw=0.3)
    return finish(fig, runs.caption(["tia_loop"], ["tt"]), "tia_loop_tt.png")


def cal_tt(runs: Runs):
    t, d = runs.read("cal", "tt", "cal.dat")
    fig, a1 = plt.subplots(figsize=SIZE, dpi=DPI)
    a1.plot(t * 1e9, d["vdiff"] * 1e3, lw=0.8, label="V(outp) - V(outn)")
    # the start-up step from the DC operating point is left off the scale
    span = 1.2e3 * np.max(np.abs(d["vdiff"][t > 100e-9]))
    a1.set_ylim(-span, span)
    a1.set_xlabel("time (ns)")
    a1.set_ylabel("mV")
    a2 = a1.twinx()
    a2.plot(t * 1e9, d["v(rst_n)"], "g", lw=0.6, label="rst_n")
    a2.plot(t * 1e9, d["v(done)"], "r", lw=0.6, label="done")
    a2.set_ylabel("V")
    a1.grid(True, lw=0.3)
    a1.set_title("Calibration at tt", fontsize=9)
    fig.legend(fontsize=7, loc="lower right", bbox_to_anchor=(0.88, 0.2))
    return finish(fig, runs.caption(["cal"], ["tt"]), "cal_tt.png")


def pulse_tt(runs: Runs):
    t, d = runs.read("pulse", "tt", "pulse.dat")
    fig_values = pulse.pulse_figures(t, d["vdiff"], d["isig"])
    resp = pulse.responses(t, d["vdiff"], pulse.find_pulses(t, d["isig"]))
    amps = np.array([r.pulse.amplitude for r in resp])
    peaks = np.array([r.peak for r in resp])
    small = 1e3 * fig_values["zt_pulse_kohm"]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.4), dpi=DPI)
    a1.loglog(amps * 1e6, peaks * 1e3, "o-", ms=3, lw=0.8, label="Vdiff peak")
    a1.loglog(amps * 1e6, small * amps * 1e3, "k:", lw=0.6, label=f"small signal, {small / 1e3:.2f} kOhm")
    a1.loglog(amps * 1e6, small * amps * 1e3 * 10 ** (-1 / 20), "k--", lw=0.5, label="1 dB below")
    a1.plot(fig_values["lin_in_ua"], fig_values["lin_out_mv"], "r*", ms=8,
            label=f"linear range {fig_values['lin_out_mv']:.0f} mV ({fig_values['lin_charge_fc']:.0f} fC)")
    a1.set_ylim(peaks.min() * 1e3 / 2, peaks.max() * 1e3 * 2)
    a1.set_xlabel("pulse amplitude (uA), 1.1 ns wide")
    a1.set_ylabel("differential output peak (mV)")
    a1.grid(True, which="both", lw=0.3)
    a1.legend(fontsize=6)
    colours = plt.cm.viridis(np.linspace(0, 1, len(resp)))
    for r, c in zip(resp, colours):
        sel = (t >= r.pulse.start - 1e-9) & (t <= r.pulse.start + 8e-9)
        kohm = (d["vdiff"][sel] - r.baseline) / r.pulse.amplitude / 1e3
        a2.plot((t[sel] - r.pulse.rise) * 1e9, kohm, color=c, lw=0.7)
    a2.set_xlabel("time from the pulse's rise (ns)")
    a2.set_ylabel("Vdiff / pulse amplitude (kOhm)")
    a2.grid(True, lw=0.3)
    note = (f"{amps[0] * 1e6:.0f} to {amps[-1] * 1e6:.0f} uA\nsettles to 5 % in {fig_values['settle_ns']:.1f} ns\n"
            f"(largest, {fig_values['overload_settle_ns']:.1f} ns)")
    a2.text(0.97, 0.95, note, transform=a2.transAxes, ha="right", va="top", fontsize=6)
    fig.suptitle("Pulse sweep at tt: linear output range at 1 dB compression of the peak", fontsize=9)
    return finish(fig, runs.caption(["pulse"], ["tt"]), "pulse_tt.png")


PLOTS = [zt_tt, zt_corners, ripple_corners, noise_corners, tia_loop_tt, cal_tt, pulse_tt]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="The datasheet's curves from signoff run folders.")
    ap.add_argument("runs", nargs="+", type=pathlib.Path)
    ap.add_argument("--name", default="", help="what made the runs (command, commit), for the captions")
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = ap.parse_args(argv[1:])
    try:
        runs = Runs([r.resolve() for r in args.runs], args.name or "runs named by their folders")
        # every figure is drawn before any is written, so a failure leaves doc/ as it was
        figures = [plot(runs) for plot in PLOTS]
        args.out.mkdir(parents=True, exist_ok=True)
        for name, fig in figures:
            fig.savefig(args.out / name)
            print(f"wrote {show(args.out / name)}")
    except (PlotError, OSError, KeyError, ValueError, IndexError) as err:
        print(f"plots: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
