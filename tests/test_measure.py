"""The measurement code on synthetic data whose answers are known in closed form."""
import math
import pathlib

import numpy as np
import pytest

import measure as m

F = np.logspace(6, 10, 4 * 200 + 1)  # 1 MHz..10 GHz, 200 points a decade
S = 2j * np.pi * F


def test_zt_flat():
    assert m.zt_dbohm(F, np.full_like(S, 2500.0)) == pytest.approx(20 * math.log10(2500), abs=1e-9)


def test_bw_single_pole():
    fp = 600e6
    zt = 2500 / (1 + 1j * F / fp)
    ref = 2500 / abs(1 + 1j * 1e6 / fp)
    # 3 dB below |Zt(1 MHz)|: 1 + (f/fp)^2 = 10^0.3 (1 + (1e6/fp)^2)
    exact = fp * math.sqrt(10 ** 0.3 * (1 + (1e6 / fp) ** 2) - 1)
    assert m.bw_hz(F, zt) == pytest.approx(exact, rel=2e-3)
    assert ref > 0


def test_bw_peaked_second_order():
    # second-order low pass, Q = 1: the -3 dB point lies beyond the peak
    f0, q = 500e6, 1.0
    w0 = 2 * np.pi * f0
    zt = 2500 * w0**2 / (S**2 + S * w0 / q + w0**2)
    # |H|^2 = 1 / ((1-x^2)^2 + (x/q)^2), x = f/f0; solve |H|^2 = 10^-0.3
    x2 = np.roots([1, 1 / q**2 - 2, 1 - 10**0.3])
    x = math.sqrt(max(r.real for r in x2))
    assert m.bw_hz(F, zt) == pytest.approx(x * f0, rel=3e-3)


def test_bw_none_raises():
    with pytest.raises(m.MeasureError):
        m.bw_hz(F, np.full_like(S, 1000.0))


def test_peaking_known_q():
    f0, q = 500e6, 1.5
    w0 = 2 * np.pi * f0
    zt = w0**2 / (S**2 + S * w0 / q + w0**2)
    exact = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q**2)))
    assert m.peaking_db(F, zt) == pytest.approx(exact, abs=0.01)


def test_peaking_zero_when_monotonic():
    assert m.peaking_db(F, 1 / (1 + 1j * F / 300e6)) == 0.0


def test_ripple_at_100mhz():
    vdiff = 0.05 * (1 + 1j * F / 1e9) / (1 + 1j * F / 3e9)
    exact = 20 * math.log10(abs(0.05 * (1 + 0.1j) / (1 + 0.1j / 3)))
    assert m.ripple_db(F, vdiff) == pytest.approx(exact, abs=1e-3)


def test_irn_white():
    f = np.logspace(6, math.log10(2e9), 301)
    en = 3e-7  # V/sqrt(Hz) at the output
    z = 2500.0
    exact = math.sqrt(en**2 * (2e9 - 1e6)) / z
    assert m.irn_a(f, np.full_like(f, en), z) == pytest.approx(exact, rel=1e-9)


def test_irn_must_cover_band():
    f = np.logspace(6, 9, 31)
    with pytest.raises(m.MeasureError):
        m.irn_a(f, np.ones_like(f), 1.0)


def test_tian_recovers_loop_gain():
    # forward side impedance zi, return side Thevenin -A v with series zo (see loop_gain_tian)
    a = 50 / (1 + S / (2 * np.pi * 200e6))
    zi = 1 / (S * 200e-15)
    zo = 2000.0
    tv = a + zo / zi
    ti = (1 + a) * zi / zo
    assert np.allclose(m.loop_gain_tian(tv, ti), a * zi / (zi + zo))


def test_phase_margin_two_poles():
    a0, p1, p2 = 100.0, 10e6, 1e9
    t = a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    # solve |T| = 1 on a fine grid, then the exact phase there
    fg = np.logspace(6, 10, 400001)
    tg = a0 / ((1 + 1j * fg / p1) * (1 + 1j * fg / p2))
    fc = fg[np.argmin(abs(abs(tg) - 1))]
    exact = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    assert m.phase_margin_deg(F, t) == pytest.approx(exact, abs=0.05)


def test_cal_figures_synthetic():
    vdd = 1.2
    t = np.arange(0, 2e-6, 0.1e-9)
    clk = np.where(((t - 25e-9) % 50e-9) < 25e-9, 0.0, vdd)
    clk[t < 25e-9] = 0.0
    rst = np.where(t >= 200e-9, vdd, 0.0)
    t_done = 200e-9 + 25e-9 + 17 * 50e-9 + 0.2e-9   # just after the 18th rising edge
    done = np.where(t >= t_done, vdd, 0.0)
    vdiff = np.where(t < 210e-9, -0.031, np.where(t < t_done, 0.01, 0.0021))
    ivdd = np.full_like(t, 5e-3)
    fig = m.cal_figures(t, vdiff, clk, rst, done, ivdd, vdd)
    assert fig["done_cycles"] == 18
    assert fig["residual_mv"] == pytest.approx(2.1, rel=1e-6)
    assert fig["pretrim_mv"] == pytest.approx(-31.0, rel=1e-6)
    assert fig["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_cal_figures_no_done_raises():
    t = np.linspace(0, 2e-6, 2001)
    z = np.zeros_like(t)
    rst = np.where(t > 200e-9, 1.2, 0.0)
    with pytest.raises(m.MeasureError):
        m.cal_figures(t, z, z, rst, z, z, 1.2)


def test_dac_figures_linear_and_bent():
    codes = np.arange(32)
    v = -0.08 + 0.005 * codes
    fig = m.dac_figures(codes, v)
    assert fig["lsb_mv"] == pytest.approx(5.0)
    assert fig["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert fig["monotonic"] == 1.0
    v2 = v.copy()
    v2[20] = v2[19] - 0.001          # a step backwards
    fig2 = m.dac_figures(codes, v2)
    assert fig2["monotonic"] == 0.0
    assert fig2["dnl_lsb"] == pytest.approx(1.2, abs=1e-9)


def vdiff_model(v16, step=5e-3):
    # a higher code raises Vdiff; half = 1 moves it down by 1/2 LSB (opposite to the code)
    return lambda code, half: v16 + (code - 16) * step - half * step / 2


@pytest.mark.parametrize("v16", [-0.002, 0.002, -0.0024, 0.0026, 0.031, -0.047, 0.0])
def test_search_rule_ends_within_half_lsb(v16):
    code = m.search_code(vdiff_model(v16))
    assert abs(vdiff_model(v16)(code, 0)) <= 2.5e-3 + 1e-12


def test_search_rule_half_sign_case():
    # Vdiff = -2 mV at code 16: code 16 is right
    assert m.search_code(vdiff_model(-0.002)) == 16


def test_read_wrdata_complex(tmp_path):
    p = tmp_path / "ac.dat"
    p.write_text(" frequency v(a) v(a) v(b)\n 1e6 1 2 3\n 2e6 4 5 6\n")
    f, d = m.read_wrdata(p)
    assert np.allclose(f, [1e6, 2e6])
    assert np.allclose(d["v(a)"], [1 + 2j, 4 + 5j])
    assert np.allclose(d["v(b)"], [3, 6])


def write_loop_runs(folder, names, f, a, zi, zo):
    """The bias_loop deck's two injection files for one loop whose forward side is zi, whose
    return side is a source -a v(forward) behind zo; 1 V or 1 A injected."""
    tv = a + zo / zi
    ti = (1 + a) * zi / zo
    v_fwd = 1 / (1 + tv)
    i_fwd = 1 / (1 + ti)
    vfile, ifile, v_ret_name, v_fwd_name, i_ret_name, i_fwd_name = names

    def write(path, cols):
        head = " frequency " + " ".join(f"{n} {n}" for n, _ in cols)
        rows = [" ".join([f"{f[k]:.10e}"] + [f"{c[k].real:.10e} {c[k].imag:.10e}" for _, c in cols]) for k in range(len(f))]
        (folder / path).write_text(head + "\n" + "\n".join(rows) + "\n")

    write(vfile, [(v_ret_name, -tv * v_fwd), (v_fwd_name, v_fwd)])
    write(ifile, [(i_ret_name, ti * i_fwd), (i_fwd_name, i_fwd)])


CM = ("cmv.dat", "cmi.dat", "v(vcm)", "v(vcm_in)", "i(vcmv)", "i(vcmf)")
SERVO = ("tnv.dat", "tni.dat", "v(vtune)", "v(vtune_fb)", "i(vtnv)", "i(vtnf)")


def two_pole_answer(a0, p1, p2, zo, cg):
    # T = a zi / (zi + zo): the gate capacitance cg behind zo adds a third pole
    fg = np.logspace(-2, 9, 1_100_001)
    sg = 2j * np.pi * fg
    tg = a0 / ((1 + sg / (2 * np.pi * p1)) * (1 + sg / (2 * np.pi * p2)) * (1 + sg * cg * zo))
    k = np.argmin(abs(abs(tg) - 1))
    return fg[k], 180 + math.degrees(np.angle(tg[k]))


def test_bias_loop_known_loops(tmp_path, monkeypatch):
    import post
    f = np.logspace(-2, 9, 11 * 20 + 1)
    s = 2j * np.pi * f
    cg = 10e-15
    cases = {CM: (20.0, 700.0, 3e6, 25e3), SERVO: (6.0, 50e3, 2e6, 1e4)}
    for names, (a0, p1, p2, zo) in cases.items():
        a = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
        write_loop_runs(tmp_path, names, f, a, 1 / (s * cg), zo)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fig = post.bias_loop()
    for loop, (a0, p1, p2, zo) in (("cm", cases[CM]), ("servo", cases[SERVO])):
        fc, pm = two_pole_answer(a0, p1, p2, zo, cg)
        assert fig[f"{loop}_dc_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
        assert fig[f"{loop}_ugf_khz"] == pytest.approx(fc / 1e3, rel=0.01)
        assert fig[f"{loop}_pm_deg"] == pytest.approx(pm, abs=0.2)


def test_bias_loop_railed_servo_fails(tmp_path, monkeypatch, capsys):
    # a railed servo: loop gain below 0 dB everywhere, so no margin of it may be printed
    import post
    f = np.logspace(-2, 9, 221)
    s = 2j * np.pi * f
    write_loop_runs(tmp_path, CM, f, 20.0 / (1 + s / (2 * np.pi * 700.0)), 1 / (s * 10e-15), 25e3)
    write_loop_runs(tmp_path, SERVO, f, 0.3 / (1 + s / (2 * np.pi * 50e3)), 1 / (s * 10e-15), 1e4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(m.MeasureError, match="servo"):
        post.bias_loop()
    out = capsys.readouterr().out
    assert "cm_pm_deg = " in out
    assert "servo_pm_deg" not in out


def test_bias_loop_missing_run_fails(tmp_path, monkeypatch):
    import post
    f = np.logspace(-2, 9, 221)
    s = 2j * np.pi * f
    write_loop_runs(tmp_path, CM, f, 20.0 / (1 + s / (2 * np.pi * 700.0)), 1 / (s * 10e-15), 25e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.bias_loop()


CASES = pathlib.Path(__file__).parent / "cases"


def test_noise_contributions_read_device_totals():
    total, parts = m.read_noise_contributions(CASES / "noise_contrib.txt")
    assert total == pytest.approx(5e-4)
    # a device's own sources (body thermal, idid, igig) stay inside its total
    assert parts == {"xrx.xcore.xtia.xrfm": pytest.approx(3e-4), "xrx.xcore.xdac.xmu4_0": pytest.approx(4e-4)}


def test_noise_shares_add_in_power():
    total, parts = m.read_noise_contributions(CASES / "noise_contrib.txt")
    shares = m.noise_shares(total, parts, lambda p: p.split(".")[2])
    # 3^2 and 4^2 of 5^2: 36 % and 64 %, not 3/5 and 4/5
    assert shares == {"xtia": pytest.approx(36.0), "xdac": pytest.approx(64.0)}


def test_noise_contributions_missing_total_fails(tmp_path):
    bad = tmp_path / "contrib.txt"
    bad.write_text("onoise_total_n.xrx.xcore.xtia.xrfm.nr1 = 3e-4\n")
    with pytest.raises(m.MeasureError):
        m.read_noise_contributions(bad)
    with pytest.raises(OSError):
        m.read_noise_contributions(tmp_path / "none.txt")


def test_gain_stage_roles_from_an_extracted_netlist():
    import post
    roles = post.gain_stage_roles(CASES / "gain_stage_cells.spice")
    # triode (gate on vtune) and RB (on an M_L gate) are the AI's gate resistance
    assert roles == {"x0": "gain_stage", "x1": "ai_rg", "x2": "ai_rg", "x3": "gain_stage", "x4": "gain_stage",
                     "x5": "gain_stage"}


def test_tia_pair_rf_from_an_extracted_netlist():
    import post
    # both segments of each feedback resistor, not the dummies, the MOS or the capacitor
    assert post.tia_pair_rf(CASES / "tia_pair_cells.spice") == {"x4", "x11", "x29", "x53"}


def test_tia_pair_rf_missing(tmp_path):
    import post
    bad = tmp_path / "cells.spice"
    bad.write_text(".subckt tia_pair pd vss\nX1 vss vss vss rppd l=1u w=1u\n.ends\n")
    with pytest.raises(m.MeasureError):
        post.tia_pair_rf(bad)
    bad.write_text(".subckt gain_stage a b\n.ends\n")
    with pytest.raises(m.MeasureError):
        post.tia_pair_rf(bad)
