#!/usr/bin/env python3
"""model_cal: sar_cal through d_cosim calibrating the Verilog-A model fitted at this corner."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import model  # noqa: E402

COSIM = ROOT / "build/cosim/sar_cal_cosim.so"
CODE_PINS = ["v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)"]


def cal_deck(header: str, cells: str) -> str:
    """benches/cal.sp on the model, also writing the code pins."""
    deck = model.channel_bench("cal.sp", header, cells, True)
    save = "save outp outn clk rst_n done vdd#branch"
    write = "wrdata cal.dat vdiff v(clk) v(rst_n) v(done) ivdd"
    if save not in deck or write not in deck:
        raise model.BenchError("benches/cal.sp does not save and write its vectors as expected")
    deck = deck.replace(save, save + " c4 c3 c2 c1 c0")
    deck = deck.replace(write, write + " " + " ".join(CODE_PINS))
    # ngspice reads $ROOT in an .include line but not in the d_cosim model's path: inline it
    logic = ".include $ROOT/benches/common/sar_logic.inc"
    if logic not in deck:
        raise model.BenchError("benches/cal.sp does not include the logic as expected")
    return deck.replace(logic, (ROOT / "benches/common/sar_logic.inc").read_text().replace("$ROOT", str(ROOT)))


def final_code(d: dict, vdd: float) -> int:
    """The code on the pins at the end of the run."""
    bits = [int(d[pin][-1] > vdd / 2) for pin in CODE_PINS]
    return int("".join(map(str, bits)), 2)


def check_built() -> None:
    for built, source in [(model.OSDI, model.VA), (COSIM, ROOT / "rtl/sar_cal.sv")]:
        if not built.exists() or built.stat().st_mtime < source.stat().st_mtime:
            raise model.BenchError(f"{built.relative_to(ROOT)} is missing or older than its source (make model cosim)")


def calibrate(header: str, p: dict, folder: pathlib.Path) -> tuple[dict, int]:
    """benches/cal.sp on the model with parameters p: the cal figures and the final code."""
    card = model.model_card(p)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rx_channel_fit.model").write_text(card + "\n")
    model.run_ngspice(cal_deck(model.model_header(header), f"{card}\n.include {model.WRAPPER}"), "cal", folder)
    t, d = m.read_wrdata(folder / "cal.dat")
    vdd = model.header_param(header, "vdd")
    figures = m.cal_figures(t, d["vdiff"], d["v(clk)"], d["v(rst_n)"], d["v(done)"], d["ivdd"], vdd)
    return figures, final_code(d, vdd)


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    check_built()

    p, log = model.fitted_parameters(run, header, netlist)
    figures, code = calibrate(header, p, run / "model")
    figures["code"] = code
    figures["code_transistors"] = model.value(log, "cal_code")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.BenchError, ValueError, OSError, KeyError) as err:
        sys.exit(f"model_cal: {type(err).__name__}: {err}")
