#!/usr/bin/env python3
"""Run one design-time block deck at one corner, outside signoff.

Block decks (benches/blocks/*.sp) are the designers' own benches for one leaf.
This runner writes the same kind of header that signoff writes for its runs
(kit model sections of the corner, .temp, .param vdd and the corner's params
from signoff/rx.limits.toml), includes the netlists in build/netlist of the leaves it names, and runs
ngspice once, single-threaded, in build/blocks/DECK_CORNER[_sSEED]/.

    python3 benches/blocks/run.py benches/blocks/tia_pair.sp --corner tt
    python3 benches/blocks/run.py benches/blocks/tia_pair.sp --corner ss_cold --seed 3

--seed N selects the kit's mismatch sections with .option seed=N.
It exits non-zero when ngspice does.
"""
import argparse
import re
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def header(corner: dict, seed: int | None) -> str:
    mm = "_mismatch" if seed is not None else ""
    proc = corner.get("process", "tt")
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res", ""), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap", ""), "cap_typ")
    lines = [
        f"* block run at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{proc}{mm}",
        f".lib {MODELS}/cornerRES.lib {res}{mm}",
        f".lib {MODELS}/cornerCAP.lib {cap}{mm}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for k, v in corner.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    a = ap.parse_args()
    limits = tomllib.loads((ROOT / "signoff/rx.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if a.corner not in corners:
        print(f"unknown corner {a.corner}", file=sys.stderr)
        return 2
    deck = pathlib.Path(a.deck).resolve()
    name = f"{deck.stem}_{a.corner}" + (f"_s{a.seed}" if a.seed is not None else "")
    run = ROOT / "build/blocks" / name
    run.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    # include the leaf netlists that the deck instantiates (by subcircuit name on an X line)
    scanned = body + "".join(pathlib.Path(f).read_text() for f in re.findall(r"^\.include\s+(\S+)", body, re.M | re.I)
                             if pathlib.Path(f).is_file())
    used = set(re.findall(r"^\s*x\S*\s.*?(\w+)\s*(?:\w+=\S+\s*)*$", scanned, re.M | re.I))
    cells = "".join(f".include {p}\n" for p in sorted((ROOT / "build/netlist").glob("*.spice"))
                    if p.stem in used)
    (run / "run.sp").write_text(title + "\n" + header(corners[a.corner], a.seed) + cells + body)
    # the kit's .spiceinit loads the OSDI models (PSP, r3_cmc), as signoff's runs do
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(MODELS.parent))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=env)
    (run / "run.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr[-4000:])
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
