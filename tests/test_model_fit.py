"""The model's fits on synthetic responses whose parameters are known."""
import pathlib

import numpy as np
import pytest

import measure as m
import model
import model_fit as fit

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F = np.logspace(6, 10, 4 * 50 + 1)  # 1 MHz..10 GHz, 50 points a decade, as the benches sweep

TIA = {"zt_ohm": 5000.0, "f_tia_hz": 450e6, "f_tia2_hz": 4.5e9}
GS = {"gain": 0.86, "f_p_hz": 530e6, "q_p": 0.70, "f_z_hz": 360e6}


def tia(**kw):
    return fit.tia_response(F, **{**TIA, **kw})


def gain_stage(**kw):
    return fit.gain_stage_response(F, **{**GS, **kw})


def test_responses_closed_form():
    # at f_p the pole pair gives -j q; at a lone pole, 1/(1 + j)
    fp, q, fz = 530e6, 0.7, 360e6
    assert fit.gain_stage_response(np.array([fp]), 2.0, fp, q, fz)[0] == pytest.approx(2.0 * (1 + 1j * fp / fz) * -1j * q)
    assert fit.tia_response(np.array([450e6]), 5000.0, 450e6, 1e15)[0] == pytest.approx(5000.0 / (1 + 1j), rel=1e-6)


def test_tia_fitted_back():
    p = fit.fit_tia(F, tia())
    assert p["zt_tia_ohm"] == pytest.approx(5000.0, rel=1e-4)
    assert p["f_tia_hz"] == pytest.approx(450e6, rel=1e-3)
    assert p["f_tia2_hz"] == pytest.approx(4.5e9, rel=1e-2)
    assert p["tia_rms_db"] < 0.01


def test_tia_poles_in_either_order():
    p = fit.fit_tia(F, fit.tia_response(F, 5000.0, 4.5e9, 450e6))
    assert p["f_tia_hz"] == pytest.approx(450e6, rel=1e-3)
    assert p["f_tia2_hz"] == pytest.approx(4.5e9, rel=1e-2)


def test_tia_twice_the_pole():
    p = fit.fit_tia(F, tia(f_tia_hz=900e6))
    assert p["f_tia_hz"] == pytest.approx(900e6, rel=1e-3)


def test_gain_stage_fitted_back():
    p = fit.fit_gain_stage(F, gain_stage())
    assert p["gain"] == pytest.approx(0.86, rel=1e-4)
    assert p["f_p_hz"] == pytest.approx(530e6, rel=1e-3)
    assert p["q_p"] == pytest.approx(0.70, rel=1e-3)
    assert p["f_z_hz"] == pytest.approx(360e6, rel=1e-3)


def test_gain_stage_zero_and_pole_told_apart():
    # the zero above the pole pair: no peaking, and the fit must not swap them
    p = fit.fit_gain_stage(F, gain_stage(f_z_hz=1.06e9, q_p=0.5))
    assert p["f_z_hz"] == pytest.approx(1.06e9, rel=1e-3)
    assert p["f_p_hz"] == pytest.approx(530e6, rel=1e-3)
    assert p["q_p"] == pytest.approx(0.5, rel=1e-3)


def test_channel_response_is_the_product():
    p = {"zt_ohm": 5000.0 * 0.86, **{k: v for k, v in TIA.items() if k != "zt_ohm"},
         **{k: v for k, v in GS.items() if k != "gain"}}
    assert np.allclose(fit.channel_response(F, p), tia() * gain_stage())


@pytest.mark.parametrize("sign", [-1.0, 1j])
def test_inverted_or_turned_response_fails(sign):
    with pytest.raises(fit.FitError):
        fit.fit_tia(F, sign * tia())
    with pytest.raises(fit.FitError):
        fit.fit_gain_stage(F, sign * gain_stage())


def test_right_half_plane_zero_fails():
    with pytest.raises(fit.FitError):
        fit.fit_gain_stage(F, gain_stage() * (1 - 1j * F / 360e6) / (1 + 1j * F / 360e6))


def test_wrong_form_fails():
    # a resonance the active inductor's form cannot make
    x = 1j * F / 800e6
    with pytest.raises(fit.FitError):
        fit.fit_gain_stage(F, gain_stage() / (1 + x / 5.0 + x * x))


@pytest.mark.parametrize("garble", ["nan", "real", "short", "narrow", "lengths", "zero", "decreasing"])
def test_garbled_response_fails(garble):
    f, h = F.copy(), tia()
    if garble == "nan":
        h[50] = np.nan
    elif garble == "real":
        h = np.abs(h)
    elif garble == "short":
        f, h = f[:10], h[:10]
    elif garble == "narrow":
        sel = F <= 1e9
        f, h = f[sel], h[sel]
    elif garble == "lengths":
        h = h[:-1]
    elif garble == "zero":
        h[60] = 0
    elif garble == "decreasing":
        f = f[::-1]
    with pytest.raises(fit.FitError):
        fit.fit_tia(f, h)


def dac_points(vos=3.9e-3, lsb=5.0e-3, half_lsb=-0.5):
    codes = [0, 8, 16, 24, 31, 16]
    halves = [0, 0, 0, 0, 0, 1]
    v = [vos + lsb * (c - 16) + half_lsb * lsb * h for c, h in zip(codes, halves)]
    return codes, halves, v


def test_dac_fitted_back():
    p = fit.fit_dac(*dac_points())
    assert p["vos_v"] == pytest.approx(3.9e-3, rel=1e-9)
    assert p["lsb_v"] == pytest.approx(5.0e-3, rel=1e-9)
    assert p["half_lsb"] == pytest.approx(-0.5, rel=1e-9)
    assert p["dac_inl_lsb"] < 1e-9


def test_dac_signs_kept():
    # a half step upward, or a code that lowers the output, is kept as simulated
    p = fit.fit_dac(*dac_points(half_lsb=+0.5))
    assert p["half_lsb"] == pytest.approx(0.5)
    p = fit.fit_dac(*dac_points(lsb=-5.0e-3))
    assert p["lsb_v"] == pytest.approx(-5.0e-3)
    assert p["half_lsb"] == pytest.approx(-0.5)


def test_dac_missing_points_fail():
    codes, halves, v = dac_points()
    with pytest.raises(fit.FitError):
        fit.fit_dac(codes[:-1], halves[:-1], v[:-1])
    with pytest.raises(fit.FitError):
        fit.fit_dac(codes, halves, v[:-1])
    with pytest.raises(fit.FitError):
        fit.fit_dac(codes, halves, [0.0] * len(codes))


@pytest.mark.parametrize("a_vdd", [1.5e-3, -1.3e-3])
def test_supply_gain_fitted_back(a_vdd):
    p = {"zt_ohm": 1.0, "f_tia_hz": 450e6, "f_tia2_hz": 4.5e9, **{k: v for k, v in GS.items() if k != "gain"}}
    chain = fit.channel_response(F, p)
    assert fit.fit_supply(F, a_vdd * chain, chain) == pytest.approx(a_vdd, rel=1e-3)


def test_supply_outside_sweep_fails():
    sel = F > 200e6
    with pytest.raises(fit.FitError):
        fit.fit_supply(F[sel], F[sel] * 0j + 1e-3, F[sel] * 0j + 1)


def test_garbled_data_file_fails():
    with pytest.raises(ValueError):
        model.read_response(CASES / "model_garbled.dat", "zt_tia")


def test_missing_data_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_response(tmp_path / "tia.dat", "zt_tia")
    good = tmp_path / "tia.dat"
    good.write_text("frequency zt zt\n1e6 1 0\n2e6 1 0\n")
    with pytest.raises(model.BenchError):
        model.read_response(good, "zt_tia")


def test_fit_of_written_sweep(tmp_path):
    # the path of a bench: wrdata's columns read back and fitted
    h = tia()
    path = tmp_path / "tia.dat"
    np.savetxt(path, np.column_stack([F, h.real, h.imag]), header="frequency zt_tia zt_tia", comments="")
    f, zt = model.read_response(path, "zt_tia")
    assert fit.fit_tia(f, zt)["f_tia_hz"] == pytest.approx(450e6, rel=1e-3)
    assert m.bw_hz(f, zt) > 300e6
