#!/usr/bin/env python3
"""Each block's shortest bench, once at each crossing corner of benches/crossings.toml.

Runs outside CI (`make crossings`). Every run goes through benches/blocks/run.py (the kit's
sections of the corner, its temperature, supply and params) into build/crossings/BENCH/CORNER/,
then through the bench's post-processing from signoff/rx.toml where it has one. The figures are
marked against the limits of the rows that name them (signoff/rx.limits.toml and the project's
rows in signoff/rx.toml) and written to doc/crossings.md.

    build/venv/bin/python benches/crossings.py [-j N]

Exits non-zero when a run fails; the table is written either way.
"""
import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches/blocks/run.py"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"

# block, bench; a bench named in signoff/rx.toml takes its deck and post from there
BENCHES = [
    ("tia_pair", "tia_loop"),
    ("gain_stage", "ac"),
    ("bias", "bias"),
    ("bias", "bias_loop"),
    ("offset_dac", "dac"),
    ("strongarm", "strongarm"),
]
OWN_DECKS = {"strongarm": "benches/blocks/strongarm.sp"}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*error\b.*$", re.M | re.I)


def read_toml(path: pathlib.Path) -> dict:
    return tomllib.loads(path.read_text())


def bench_entries() -> dict:
    return {b["name"]: b for b in read_toml(ROOT / "signoff/rx.toml").get("bench", [])}


def rows_by_figure() -> dict:
    rows = {}
    for path in (ROOT / "signoff/rx.limits.toml", ROOT / "signoff/rx.toml"):
        for row in read_toml(path).get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def run_one(bench: str, deck: str, post: str | None, corner: dict) -> dict:
    folder = OUT / bench / corner["name"]
    cmd = [sys.executable, str(RUNNER), str(ROOT / deck), "--corner", corner["name"], "--out", str(folder)]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = r.stdout + r.stderr
    result = {"figures": {}, "error": None, "note": None}
    errors = ERROR.findall(log)
    if r.returncode != 0 or errors:
        result["error"] = errors[0].strip() if errors else f"ngspice exit {r.returncode}"
    if "Transient op started" in log:
        result["note"] = "an operating point came from a transient (the op did not converge)"
    if result["error"]:
        # as signoff does, an ngspice error voids every figure of the run
        return result
    for name, value in FIGURE.findall(r.stdout):
        try:
            result["figures"][name] = float(value)
        except ValueError:
            pass
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner["name"],
                   SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
                   SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="1")
        p = subprocess.run(shlex.split(post), cwd=ROOT, capture_output=True, text=True, env=env)
        (folder / "post.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            result["error"] = (p.stderr.strip().splitlines() or [f"post exit {p.returncode}"])[-1]
        for name, value in FIGURE.findall(p.stdout):
            result["figures"][name] = float(value)
    return result


def mark(value: float, rows: list) -> str:
    """ok, miss, or miss (stretch) for one figure against every row that names it."""
    hard = soft = False
    for row in rows:
        low, high = row.get("min"), row.get("max")
        if (low is not None and value < low) or (high is not None and value > high):
            if row.get("stretch"):
                soft = True
            else:
                hard = True
    if hard:
        return "**miss**"
    return "miss (stretch)" if soft else "ok"


def limits_text(rows: list) -> str:
    parts = []
    for row in rows:
        bounds = []
        if "min" in row:
            bounds.append(f">= {row['min']:g}")
        if "max" in row:
            bounds.append(f"<= {row['max']:g}")
        text = f"{row['name']} {' and '.join(bounds)}" if bounds else f"{row['name']} (reported)"
        parts.append(text + (" (stretch)" if row.get("stretch") else ""))
    return "; ".join(parts)


def provenance(argv: list) -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    doc = str(DOC.relative_to(ROOT))
    changed = [p for p in git("diff", "--name-only", "HEAD").split() if p != doc]
    new = [p for p in git("ls-files", "--others", "--exclude-standard").split() if p != doc]
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = f"`{' '.join(argv)}`, run {when} at commit {commit}"
    if changed or new:
        text += " with uncommitted changes to " + ", ".join(changed + new)
    return text


def write_doc(corners: list, results: dict, rows: dict, source: str) -> None:
    lines = [
        "# Crossing corners",
        "",
        "Generated by benches/crossings.py (`make crossings`); edits are overwritten.",
        f"From {source}, on schematics with the estimated wire loads.",
        "",
        "Each block's shortest bench runs once at each crossing of the process, temperature and",
        "supply ranges that the five signed-off corners leave out (benches/crossings.toml). The",
        "bias current, dark current and load follow the temperature as at those corners. A",
        "figure is marked against every row that names it, whatever corners that row lists.",
        "",
        "| Crossing | Devices | Temperature | Supply | Passives |",
        "|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c['name']} | {c['process']} | {c['temp']} C | {c['vdd']} V | {c.get('res', 'typ')} |")
    lines += ["", "| Block | Figure | " + " | ".join(c["name"] for c in corners) + " | Rows |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    notes = []
    for block, bench in BENCHES:
        names = []
        for c in sorted(corners, key=lambda c: -len(results[bench, c["name"]]["figures"])):
            for n in results[bench, c["name"]]["figures"]:
                if n not in names:
                    names.append(n)
        for c in corners:
            res = results[bench, c["name"]]
            if res["error"]:
                notes.append(f"- {bench} at {c['name']} failed: {res['error']}")
            if res["note"]:
                notes.append(f"- {bench} at {c['name']}: {res['note']}")
        if not names:
            lines.append(f"| {block} | {bench} | " + " | ".join("failed" for _ in corners) + " | |")
            continue
        for n in names:
            figure = f"{bench}.{n}"
            cells = []
            for c in corners:
                res = results[bench, c["name"]]
                if n not in res["figures"]:
                    cells.append("failed" if res["error"] else "-")
                    continue
                v = res["figures"][n]
                cells.append(f"{v:.4g}" + (f" {mark(v, rows[figure])}" if figure in rows else ""))
            lines.append(f"| {block} | `{figure}` | " + " | ".join(cells) + f" | {limits_text(rows.get(figure, []))} |")
    if notes:
        lines += ["", "Failed runs and notes:", ""] + notes
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=1, help="ngspice runs at once, each on one thread")
    a = ap.parse_args()
    # the tree is described as it stands when the runs start
    source = provenance(["build/venv/bin/python", "benches/crossings.py"] + sys.argv[1:])
    corners = read_toml(ROOT / "benches/crossings.toml")["corner"]
    entries = bench_entries()
    jobs = {}
    for _, bench in BENCHES:
        deck = OWN_DECKS.get(bench) or entries[bench]["deck"]
        post = None if bench in OWN_DECKS else entries[bench].get("post")
        for c in corners:
            jobs[bench, c["name"]] = (bench, deck, post, c)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.j)) as pool:
        futures = {pool.submit(run_one, *job): key for key, job in jobs.items()}
        for fut in concurrent.futures.as_completed(futures):
            key = futures[fut]
            results[key] = fut.result()
            status = results[key]["error"] or "done"
            print(f"{key[0]} {key[1]}: {status}", flush=True)
    write_doc(corners, results, rows_by_figure(), source)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 1 if any(r["error"] for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
