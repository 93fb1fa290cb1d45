"""The datasheet's plot script refuses to draw from incomplete runs."""
import importlib.util
import pathlib

import numpy as np

SPEC = importlib.util.spec_from_file_location("plots", pathlib.Path(__file__).resolve().parents[1] / "doc/plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_not_a_run_folder(tmp_path):
    assert plots.main(["plots.py", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_missing_data_file(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        d = run / "spec" / "ac" / corner
        d.mkdir(parents=True)
        f = np.logspace(6, 10, 201)
        zt = 4000 / (1 + 1j * f / 600e6)
        np.savetxt(d / "ac.dat", np.column_stack([f, zt.real, zt.imag]), header=" frequency zt zt", comments="")
        (d / "cells.spice").write_text("* The cells of bench ac\n")
    (run / "spec" / "ac_rload" / "tt").mkdir(parents=True)
    assert plots.main(["plots.py", str(run), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
