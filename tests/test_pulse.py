"""The pulse bench's post-processing on synthetic pulse trains with known answers."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

import measure as m
import pulse as p

DT = 10e-12
SLOT = 20e-9
EDGE = 100e-12
FLAT = 1e-9
ZT = 4500.0
TAU = 0.3e-9
OFFSET = -1.2e-3


def train(amps, zt=ZT, tau=TAU, limit=None, offset=OFFSET):
    """Trapezoid pulses as the deck draws them, and a Vdiff of peak zt times each amplitude.

    Each response rises first-order over the 1.1 ns between the input's half-amplitude points and
    then decays exponentially; limit soft-clips it by tanh.
    """
    t = np.arange(0, (len(amps) + 1) * SLOT + DT / 2, DT)
    i = np.zeros_like(t)
    y = np.zeros_like(t)
    width = FLAT + EDGE
    for k, a in enumerate(amps):
        t0 = SLOT * (k + 1)
        i += a * np.interp(t, [t0, t0 + EDGE, t0 + EDGE + FLAT, t0 + 2 * EDGE + FLAT], [0, 1, 1, 0], left=0, right=0)
        s = np.maximum(t - (t0 + EDGE / 2), 0.0)
        g = np.where(s < width, 1 - np.exp(-s / tau), (1 - math.exp(-width / tau)) * np.exp(-(s - width) / tau))
        y += zt * a * g / (1 - math.exp(-width / tau))
    if limit is not None:
        y = limit * np.tanh(y / limit)
    return t, offset + y, i


AMPS_LINEAR = 1e-6 * 10 ** (np.arange(14) / 5)
AMPS_FINE = 1e-6 * 10 ** (np.arange(50) / 20)


def test_pulses_found():
    t, _, i = train(AMPS_LINEAR)
    pulses = p.find_pulses(t, i)
    assert [q.amplitude for q in pulses] == pytest.approx(list(AMPS_LINEAR), rel=1e-9)
    assert pulses[3].fall - pulses[3].rise == pytest.approx(FLAT + EDGE, abs=1e-13)
    assert pulses[3].charge == pytest.approx(AMPS_LINEAR[3] * (FLAT + EDGE), rel=1e-6)


def test_linear_train():
    t, v, i = train(AMPS_LINEAR)
    resp = p.responses(t, v, p.find_pulses(t, i))
    for r in resp:
        assert r.baseline == pytest.approx(OFFSET, abs=1e-9)
        assert r.ratio == pytest.approx(ZT, rel=1e-3)
        # from the input's falling half-amplitude point
        assert r.settle == pytest.approx(TAU * math.log(20), rel=0.02)
    with pytest.raises(m.MeasureError, match="within 1 dB"):
        p.linear_range(resp)


def test_compressed_train():
    limit = 0.2
    t, v, i = train(AMPS_FINE, limit=limit)
    x1 = brentq(lambda x: math.tanh(x) / x - 10 ** (-1 / 20), 0.1, 3.0)
    a1 = x1 * limit / ZT
    fig = p.pulse_figures(t, v, i)
    assert fig["zt_pulse_kohm"] == pytest.approx(ZT / 1e3, rel=1e-3)
    assert fig["lin_in_ua"] == pytest.approx(1e6 * a1, rel=0.005)
    assert fig["lin_out_mv"] == pytest.approx(1e3 * limit * math.tanh(x1), rel=0.005)
    assert fig["lin_charge_fc"] == pytest.approx(1e15 * a1 * (FLAT + EDGE), rel=0.005)
    assert fig["max_out_mv"] == pytest.approx(1e3 * limit * math.tanh(ZT * AMPS_FINE[-1] / limit), rel=1e-3)
    assert 0 < fig["settle_ns"] < fig["overload_settle_ns"]


def test_compression_between_coarse_steps():
    limit = 0.2
    t, v, i = train(AMPS_LINEAR, limit=limit)
    x1 = brentq(lambda x: math.tanh(x) / x - 10 ** (-1 / 20), 0.1, 3.0)
    assert p.pulse_figures(t, v, i)["lin_out_mv"] == pytest.approx(1e3 * limit * math.tanh(x1), rel=0.03)


def test_swapped_output_sign():
    t, v, i = train(AMPS_FINE, limit=0.2)
    with pytest.raises(m.MeasureError, match="sign"):
        p.pulse_figures(t, 2 * OFFSET - v, i)


def test_swapped_input_sign():
    t, v, i = train(AMPS_FINE, limit=0.2)
    with pytest.raises(m.MeasureError):
        p.pulse_figures(t, v, -i)


def test_sweep_starting_compressed():
    t, v, i = train(AMPS_FINE * 30, limit=0.2)
    with pytest.raises(m.MeasureError, match="outside the linear range"):
        p.pulse_figures(t, v, i)


def test_falling_amplitudes():
    t, v, i = train(AMPS_FINE[::-1], limit=0.2)
    with pytest.raises(m.MeasureError, match="rise"):
        p.pulse_figures(t, v, i)


def test_unsettled_overload():
    t, v, i = train(AMPS_FINE, tau=8e-9, limit=0.2)
    with pytest.raises(m.MeasureError, match="not back"):
        p.pulse_figures(t, v, i)


def write_wrdata(path, t, columns):
    with open(path, "w") as fh:
        fh.write(" time " + " ".join(columns) + "\n")
        np.savetxt(fh, np.column_stack([t] + list(columns.values())), fmt="%.10e")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    t, v, i = train(AMPS_FINE, limit=0.2)
    write_wrdata(tmp_path / "pulse.dat", t, {"vdiff": v, "isig": i})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"lin_out_mv", "lin_in_ua", "lin_charge_fc", "zt_pulse_kohm", "settle_ns", "max_out_mv",
                            "overload_settle_ns"}


def test_main_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p.main() == 1


def test_main_garbled_file(tmp_path, monkeypatch):
    t, v, i = train(AMPS_FINE, limit=0.2)
    write_wrdata(tmp_path / "pulse.dat", t, {"vdiff": v, "isig": i})
    text = (tmp_path / "pulse.dat").read_text().splitlines()
    (tmp_path / "pulse.dat").write_text("\n".join(text[:5000] + [text[5000][:20]] + text[5001:]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p.main() == 1


def test_not_a_number():
    t, v, i = train(AMPS_FINE, limit=0.2)
    v[3000] = np.nan
    with pytest.raises(m.MeasureError, match="not a number"):
        p.pulse_figures(t, v, i)


def test_main_missing_column(tmp_path, monkeypatch):
    t, v, _ = train(AMPS_FINE, limit=0.2)
    write_wrdata(tmp_path / "pulse.dat", t, {"vdiff": v})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p.main() == 1
