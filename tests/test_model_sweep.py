import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_sweep as sweep  # noqa: E402


def linear(vos_lsb, half_lsb=-0.5):
    return lambda code, half: vos_lsb + (code - 16) + half_lsb * half


def test_search_code_cancels_the_offset():
    # offset +3.2 LSB: code 13 leaves +0.2, code 12 -0.8; the half step picks 13
    assert sweep.search_code(linear(3.2)) == 13
    assert sweep.search_code(linear(-3.2)) == 19
    assert sweep.search_code(linear(0.0)) == 16


def test_search_code_half_step_sign():
    # at +0.3 LSB the rule keeps 16 with half moving Vdiff down, and 15 if it moved it up
    assert sweep.search_code(linear(0.3, -0.5)) == 16
    assert sweep.search_code(linear(0.3, +0.5)) == 15


def test_search_code_saturates():
    assert sweep.search_code(linear(40.0)) == 0
    assert sweep.search_code(linear(-40.0)) == 31


def test_offsets_file_is_read():
    offsets = sweep.read_offsets(ROOT / "tests/cases/model_cal_offsets.txt")
    assert len(offsets) == 17 and min(offsets) < -16 and max(offsets) > 16


def test_offsets_garbled_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1.0\nabc\n")
    with pytest.raises(ValueError):
        sweep.read_offsets(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        sweep.read_offsets(empty)
