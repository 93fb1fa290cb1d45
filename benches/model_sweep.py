#!/usr/bin/env python3
"""model_sweep: sar_cal calibrating the fitted model at each offset of tests/cases/model_cal_offsets.txt."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_cal  # noqa: E402

# the make target model-sweep points this at a dense grid of offsets
CASES = pathlib.Path(os.environ.get("MODEL_SWEEP_CASES", ROOT / "tests/cases/model_cal_offsets.txt"))


def read_offsets(path: pathlib.Path) -> list[float]:
    offsets = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            offsets.append(float(text))
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number: {text!r}") from None
    if not offsets:
        raise ValueError(f"{path}: no offsets")
    return offsets


def search_code(vdiff) -> int:
    """The code that the search rule ends on, for Vdiff(code, half) given as a function."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if vdiff(code + bit, 1) < 0:
            code += bit
    return code


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    offsets = read_offsets(CASES)
    model_cal.check_built()

    p, _ = model.fitted_parameters(run, header, netlist)
    # the model carries the dark current through zt_ohm
    dark = p["zt_ohm"] * model.header_param(header, "idark")
    wrong, worst_mv = 0, 0.0
    for i, offset in enumerate(offsets):
        case = dict(p, vos_v=offset * p["lsb_v"])
        fig, got = model_cal.calibrate(header, case, run / f"case_{i}")
        want = search_code(lambda c, h: case["vos_v"] + dark + case["lsb_v"] * (c - 16 + case["half_lsb"] * h))
        ok = got == want and fig["done_cycles"] == 18
        wrong += not ok
        if 0 <= want <= 31 and abs(offset) < 16:
            worst_mv = max(worst_mv, fig["residual_mv"])
        print(f"# offset {offset:+.2f} LSB: code {got} (expected {want}), done after {fig['done_cycles']:g} "
              f"cycles, residual {fig['residual_mv']:.3f} mV{'' if ok else '  WRONG'}")
    print(f"cases = {len(offsets)}")
    print(f"wrong_codes = {wrong}")
    print(f"worst_residual_mv = {worst_mv:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.BenchError, ValueError, OSError, KeyError) as err:
        sys.exit(f"model_sweep: {type(err).__name__}: {err}")
