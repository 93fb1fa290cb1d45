"""ngspice runs of the command benches."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def run_ngspice(deck: str, name: str, folder: pathlib.Path) -> str:
    """Writes the deck as folder/name.sp, runs it and returns its log; fails on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, ROOT=str(ROOT))
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice only prints a message when a d_cosim or OSDI library does not load
    if r.returncode != 0 or re.search(r"^\s*error|cannot open shared library|failed to load", log, re.M | re.I):
        raise BenchError(f"ngspice failed in {name} (see {folder / (name + '.log')})")
    return log


def value(log: str, name: str) -> float:
    """The last `name = number` line of a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.M)
    if not found:
        raise BenchError(f"no value for {name}")
    return float(found[-1])
