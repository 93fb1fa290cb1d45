#!/usr/bin/env python3
"""The wake bench at the three corners CI does not run, and at tt with the common-mode integrator
slowed to half its rate (design review R23), recorded in doc/wake_corners.md."""
from __future__ import annotations

import datetime
import pathlib
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("ss_hot", "ff_cold", "ff_hot")
OUT = ROOT / "build/wake_corners"
DOC = ROOT / "doc/wake_corners.md"
FIGURES = ("wake_us", "wake_diff_us", "wake_cm_us", "wake_vtune_us", "wake_bleed_us", "wake_pulse_us")


def figures(log: pathlib.Path) -> dict[str, str]:
    """The post-processing prints one "name = value" line a figure."""
    if not log.is_file():
        sys.exit(f"wake_corners: {log} is missing")
    return dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))


def slowed_integrator() -> tuple[str, str]:
    """Wake at tt with the CM loop's integrator capacitance (CX) doubled, which halves its
    rate as halving its current would: the typical run, and the same deck on the edited cells."""
    out = OUT / "r23"
    command = ["signoff", "sim", "signoff/rx.toml", "wake", "--corner", "tt", "--samples", "0", "--out", str(out)]
    r = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"wake_corners: {' '.join(command)} failed\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    typical = figures(out / "spec/wake/tt/post.log").get("wake_us")
    if typical is None:
        sys.exit("wake_corners: the typical run printed no wake_us")
    slow = OUT / "r23_slow"
    shutil.rmtree(slow, ignore_errors=True)
    slow.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(out / "spec/wake/tt" / name, slow / name)
    shutil.copy(out / "spice/.spiceinit", slow / ".spiceinit")
    # every capacitor from x to vss inside the bias block (schematic or extraction) gets a twin
    cells = (slow / "cells.spice").read_text().splitlines()
    edited, inside, n = [], False, 0
    for line in cells:
        edited.append(line)
        words = line.split()
        if words[:2] == [".subckt", "bias"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 3 and words[1:4] == ["x", "vss", "cap_cmim"]:
            edited.append(" ".join([words[0] + "_twin", *words[1:]]))
            n += 1
    if n == 0:
        sys.exit("wake_corners: no integrator capacitor from x to vss in the bias block's cells")
    edited = "\n".join(edited) + "\n"
    (slow / "cells.spice").write_text(edited)
    with open(slow / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=slow, stdout=log, stderr=subprocess.STDOUT).returncode:
            sys.exit(f"wake_corners: ngspice failed in {slow}")
    post = subprocess.run([str(ROOT / "build/venv/bin/python"), "benches/post.py", "wake"], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(slow)})
    (slow / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode == 0:
        return typical, figures(slow / "post.log")["wake_us"]
    ended = re.search(r"the run ended .* before every criterion had held", post.stdout + post.stderr)
    if not ended:
        sys.exit(f"wake_corners: the slowed run's post-processing failed\n{post.stdout}{post.stderr}")
    return typical, "not reached by the run's end (60 us)"


def git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def main() -> int:
    command = ["signoff", "sim", "signoff/rx.toml", "wake", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(len(CORNERS)), "--out", str(OUT)]
    r = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    if r.returncode != 0:
        sys.exit(f"wake_corners: {' '.join(command)} failed\n{r.stderr[-2000:]}")
    found = {}
    for corner in CORNERS:
        values = figures(OUT / "spec/wake" / corner / "post.log")
        missing = [name for name in FIGURES if name not in values]
        if missing:
            sys.exit(f"wake_corners: {corner} lacks {', '.join(missing)}")
        found[corner] = {name: float(values[name]) for name in FIGURES}
    typical, slowed = slowed_integrator()
    rx = tomllib.loads((ROOT / "signoff/rx.toml").read_text())
    limit = next(row for row in rx["spec"] if row["name"] == "wake")["max"]
    corners = {c["name"]: c for c in tomllib.loads((ROOT / "signoff/rx.limits.toml").read_text())["corner"]}
    rows = []
    for corner, v in found.items():
        c = corners[corner]
        verdict = "met" if v["wake_us"] <= limit else "MISSED"
        rows.append(f"| {corner} | {c['vdd']:g} | {c['temp']:g} | " + " | ".join(f"{v[n]:.2f}" for n in FIGURES)
                    + f" | {verdict} |")
    drawn = [cell["name"] for cell in rx.get("cell", []) if "layout" in cell]
    others = [name for name in rx["library"]["cells"] if name not in drawn]
    netlists = "; ".join(part for part in (f"extracted: {', '.join(drawn)}" if drawn else "",
                                           f"schematic: {', '.join(others)}" if others else "") if part)
    text = f"""# Wake time at the corners outside CI

The wake bench (`benches/wake.sp`) starts the calibrated channel from its en-low operating point,
raises en 100 ns in, and returns the last time at which any criterion of the design review's R23
was outside its band: the differential output within 10 mV of its awake level, the output common
mode within 10 mV, vtune and vb_bleed within 2 %, and the response to a 5 µA, 2 ns test pulse
(every 2 µs) within 5 % of the awake one. The row `wake` (at most {limit:g} µs) runs in CI at tt and
ss_cold; this page holds the other three corners. Times are in µs after en rises.

| Corner | vdd (V) | Temp (°C) | Wake | Differential | Common mode | vtune | vb_bleed | Test pulse | Row |
|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

With the common-mode loop's integrator slowed to half its rate (every capacitor of CX doubled in a copy of
the typical run's cells, as halving its current would do), the typical wake of {float(typical):.2f} µs
becomes {slowed if not slowed[0].isdigit() else f"{float(slowed):.2f} µs"}: the bench sees the loop's settling (R23).

Run with `make wake-corners` on {datetime.date.today().isoformat()} at commit {git("describe", "--always", "--dirty")},
with the leaves as `signoff/rx.toml` names them ({netlists}): `{' '.join(command[:-2])} --out build/wake_corners`.
This page is generated by `benches/wake_corners.py`; edits are lost on the next run.
"""
    DOC.write_text(text)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0 if all(v["wake_us"] <= limit for v in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
