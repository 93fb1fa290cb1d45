#!/usr/bin/env python3
"""Run one deck at one corner outside signoff, with a header like signoff's."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_FILES = [ROOT / "signoff/rx.limits.toml", ROOT / "benches/crossings.toml"]


def corners() -> dict:
    found = {}
    for path in CORNER_FILES:
        for c in tomllib.loads(path.read_text()).get("corner", []):
            found[c["name"]] = c
    return found


def header(corner: dict, seed: int | None) -> str:
    mm = "_mismatch" if seed is not None else ""
    proc = corner.get("process", "tt")
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res", ""), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap", ""), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(corner.get("hbt", ""), "hbt_typ")
    lines = [
        f"* run at {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{proc}{mm}",
        f".lib {MODELS}/cornerMOShv.lib mos_{proc}{mm}",
        f".lib {MODELS}/cornerRES.lib {res}{mm}",
        f".lib {MODELS}/cornerCAP.lib {cap}{mm}",
        f".lib {MODELS}/cornerHBT.lib {hbt}{mm}",
        f".lib {MODELS}/cornerDIO.lib dio_{proc}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for k, v in corner.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def inline(text: str, seen: tuple = ()) -> str:
    """The text with $ROOT expanded and project includes read in, as signoff does for plain decks."""
    out = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        mt = re.match(r"^\.include\s+['\"]?(\S+?)['\"]?\s*$", line, re.I)
        path = pathlib.Path(mt.group(1)) if mt else None
        if path and path.is_file() and ROOT in path.resolve().parents and path.resolve() not in seen:
            out.append(inline(path.read_text(), (*seen, path.resolve())))
        else:
            out.append(line)
    return "\n".join(out)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    ap.add_argument("--out", help="run folder (default build/blocks/DECK_CORNER[_sSEED])")
    a = ap.parse_args()
    known = corners()
    if a.corner not in known:
        print(f"unknown corner {a.corner}", file=sys.stderr)
        return 2
    deck = pathlib.Path(a.deck).resolve()
    name = f"{deck.stem}_{a.corner}" + (f"_s{a.seed}" if a.seed is not None else "")
    run = pathlib.Path(a.out).resolve() if a.out else ROOT / "build/blocks" / name
    run.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    body = inline(body)

    # include the leaf netlists that the deck instantiates (by subcircuit name on an X line)
    used = set(re.findall(r"^\s*x\S*\s.*?(\w+)\s*(?:\w+=\S+\s*)*$", body, re.M | re.I))
    cells = "".join(f".include {p}\n" for p in sorted((ROOT / "build/netlist").glob("*.spice"))
                    if p.stem in used)
    (run / "run.sp").write_text(title + "\n" + header(known[a.corner], a.seed) + cells + body + "\n")

    # the kit's .spiceinit loads the OSDI models (PSP, r3_cmc), as signoff's runs do
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(MODELS.parent))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=env)
    (run / "run.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr[-4000:])
    # ngspice exits 0 after an error inside .control
    if r.returncode == 0 and re.search(r"^\s*error", r.stdout + r.stderr, re.M | re.I):
        return 1
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
