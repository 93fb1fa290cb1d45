#!/usr/bin/env python3
"""model: the Verilog-A model of rx_channel, fitted at this corner, against the transistors on the AC bench."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import model_fit as fit  # noqa: E402
from runs import BenchError, run_ngspice, value  # noqa: E402

OSDI = ROOT / "build/model/rx_channel.osdi"
VA = ROOT / "model/rx_channel.va"
WRAPPER = ROOT / "model/rx_channel_model.spice"

# DC points of the offset DAC: (code, half)
DAC_POINTS = [(0, 0), (8, 0), (16, 0), (24, 0), (31, 0), (16, 1)]


def model_header(header: str) -> str:
    """The corner's temperature and parameters, without the kit's device models."""
    kept, keep = [], False
    for line in header.splitlines():
        if line.startswith("+"):
            if keep:
                kept.append(line)
            continue
        keep = bool(re.match(r"^\s*(\*|\.temp|\.param|\.option)", line, re.I))
        if keep:
            kept.append(line)
    return "\n".join(kept)


def header_param(header: str, name: str) -> float:
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.M | re.I)
    if not found:
        raise BenchError(f"no .param {name} in the header")
    return float(found[-1])


def blocks_deck(header: str, netlist: str) -> str:
    """The TIA pair in the channel, loaded by the gain stage's input, at the calibrated code;
    the offset DAC's DC points before it and the supply path after it."""
    dac = []
    for code, half in DAC_POINTS:
        dac += [f"alterparam code = {code}", f"alterparam half = {half}", "reset", "op",
                "let vd = v(outp) - v(outn)", f'echo "vdiff_{code}_{half} = $&vd"']
    dac = "\n".join(dac)
    return f"""* model: TIA pair, offset DAC and supply path in the channel
{header}
.include {netlist}
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn pd xrx.xcore.tia_m xrx.xcore.tia_r vdd#branch

{dac}

* the search keeps its vectors in the plot it starts in: start it in const, as a deck would
setplot const
.include $ROOT/benches/common/search.inc
op
let op_tia_m = v(xrx.xcore.tia_m)
let op_tia_r = v(xrx.xcore.tia_r)
let op_vcm = (v(outp) + v(outn)) / 2
let op_pd = v(pd)
echo "op_tia_m = $&op_tia_m"
echo "op_tia_r = $&op_tia_r"
echo "op_vcm = $&op_vcm"
echo "op_pd = $&op_pd"

* TIA: 1 A of signal current, so V(tia_m) - V(tia_r) is its Zt
alterparam acsig = 1
reset
ac dec 50 1e6 10e9
let zt_tia = v(xrx.xcore.tia_m) - v(xrx.xcore.tia_r)
wrdata tia.dat zt_tia

* supply path: 1 V on vdd
alterparam acsig = 0
alterparam acvdd = 1
reset
ac dec 50 1e6 10e9
let vdiff = v(outp) - v(outn)
wrdata supply.dat vdiff

* supply current at rest, from a transient
alterparam acvdd = 0
reset
tran 0.1n 20n
let idd = -mean(vdd#branch)
echo "idd_total = $&idd"

* and powered down, from the en-low operating point
alterparam en_on = 0
reset
tran 1n 200n
let idd_pdn = -mean(vdd#branch)
echo "idd_pdn_total = $&idd_pdn"
.endc
.end
"""


def gain_stage_deck(header: str, netlist: str, tia_m: float, tia_r: float) -> str:
    """The gain stage with the bias block and the channel's loads, its inputs at the TIAs' levels.

    Only inp is driven, as in the channel, where the replica TIA holds inn, so the stage's
    common-mode response is part of its gain.
    """
    return f"""* model: gain stage with its bias and the channel's loads
{header}
.include {netlist}
.include $ROOT/spice/wire_loads.spice
Vdd vdd 0 DC {{vdd}}
Ibias vdd ibias DC {{ibias}}
Vinp tia_m 0 DC {tia_m:.12g} AC 1
Vinn tia_r 0 DC {tia_r:.12g}
Vclk clk 0 DC 0
Vcmpen cmp_en 0 DC 0
xgs tia_m tia_r outp outn vtune vb_bleed vcm vdd 0 gain_stage
xbias ibias vcm vbp_tia vtune vtune vb_bleed vb_dac vdd vdd 0 bias
xcmp outp outn clk cmp_en cmp vdd 0 strongarm
xwire 0 0 0 tia_m tia_r outp outn vcm vtune vb_bleed vbp_tia vb_dac 0 0 0 0 0 0 clk cmp_en cmp 0 wire_loads
xwells outp outn 0 triode_wells
Cloadp outp 0 {{cload}}
Cloadn outn 0 {{cload}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
ac dec 50 1e6 10e9
let gain = v(outp) - v(outn)
wrdata gain_stage.dat gain
.endc
.end
"""


def model_card(p: dict) -> str:
    names = ["zt_ohm", "f_tia_hz", "f_tia2_hz", "f_p_hz", "q_p", "f_z_hz", "vos_v", "lsb_v", "half_lsb",
             "vdd_v", "a_vdd", "idd_a", "idd_pdn_a", "vcm_v", "v_pd_v"]
    return ".model rx_channel_fit rx_channel_va\n" + "\n".join(f"+ {k}={p[k]:.9g}" for k in names)


def channel_bench(bench: str, header: str, cells: str, osdi: bool) -> str:
    """A channel deck of benches/ with the corner's header and `cells` in place of rx_channel.spice."""
    text = (ROOT / "benches" / bench).read_text()
    include = ".include $ROOT/spice/rx_channel.spice"
    if include not in text or "\n.control\n" not in text:
        raise BenchError(f"benches/{bench} does not include the channel as expected")
    title, rest = text.split("\n", 1)
    rest = rest.replace(include, cells)
    if osdi:
        rest = rest.replace("\n.control\n", f"\n.control\npre_osdi {OSDI}\n", 1)
    return f"{title}\n{header}\n{rest}"


def read_response(path: pathlib.Path, name: str):
    f, d = m.read_wrdata(path)
    if name not in d:
        raise BenchError(f"{path} has no {name}")
    return f, d[name]


def fitted_parameters(run: pathlib.Path, header: str, netlist: pathlib.Path) -> tuple[dict, str]:
    """The model's parameters fitted at this corner, and the log of the TIA pair's run."""
    # block benches
    log = run_ngspice(blocks_deck(header, netlist), "blocks", run / "blocks")
    tia_m, tia_r = value(log, "op_tia_m"), value(log, "op_tia_r")
    run_ngspice(gain_stage_deck(header, netlist, tia_m, tia_r), "gain_stage", run / "gain_stage")

    # fits
    p = {}
    f, zt_tia = read_response(run / "blocks/tia.dat", "zt_tia")
    p.update(fit.fit_tia(f, zt_tia))
    f, gain = read_response(run / "gain_stage/gain_stage.dat", "gain")
    p.update(fit.fit_gain_stage(f, gain))
    p["zt_ohm"] = p["zt_tia_ohm"] * p["gain"]
    codes, halves = zip(*DAC_POINTS)
    p.update(fit.fit_dac(codes, halves, [value(log, f"vdiff_{c}_{h}") for c, h in DAC_POINTS]))
    # the DC points carry the dark current, which the model adds through zt_ohm itself
    p["vos_v"] -= p["zt_ohm"] * header_param(header, "idark")
    f_sup, supply = read_response(run / "blocks/supply.dat", "vdiff")
    p["a_vdd"] = fit.fit_supply(f_sup, supply, fit.channel_response(f_sup, p) / p["zt_ohm"])
    p["vdd_v"] = header_param(header, "vdd")
    p["idd_a"] = value(log, "idd_total") - header_param(header, "ibias")
    # powered down, the bench's bias current still flows from vdd into the ibias clamp
    p["idd_pdn_a"] = value(log, "idd_pdn_total") - header_param(header, "ibias")
    p["vcm_v"] = value(log, "op_vcm")
    p["v_pd_v"] = value(log, "op_pd")

    return p, log


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not OSDI.exists() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing or older than {VA.relative_to(ROOT)} (make model)")

    p, log = fitted_parameters(run, header, netlist)
    f_sup, supply = read_response(run / "blocks/supply.dat", "vdiff")

    # the AC bench on both, the supply bench on the model
    card = model_card(p)
    (run / "rx_channel_fit.model").write_text(card + "\n")
    model_cells = f"{card}\n.include {WRAPPER}"
    log_t = run_ngspice(channel_bench("ac.sp", header, f".include {netlist}\n.include $ROOT/spice/rx_channel.spice",
                                      False), "ac", run / "transistors")
    log_m = run_ngspice(channel_bench("ac.sp", model_header(header), model_cells, True), "ac", run / "model")
    run_ngspice(channel_bench("psrr.sp", model_header(header), model_cells, True), "psrr", run / "model")

    f_t, zt_t = read_response(run / "transistors/ac.dat", "zt")
    f_m, zt_m = read_response(run / "model/ac.dat", "zt")
    f_s, vd_m = read_response(run / "model/psrr.dat", "vdiff")
    bw_t, bw_m = m.bw_hz(f_t, zt_t), m.bw_hz(f_m, zt_m)
    pk_t, pk_m = m.peaking_db(f_t, zt_t), m.peaking_db(f_m, zt_m)
    ripple_t, ripple_m = m.ripple_db(f_sup, supply), m.ripple_db(f_s, vd_m)
    # the compiled model against the equations it was fitted with
    band = (f_m >= fit.FIT_BAND_HZ[0]) & (f_m <= fit.FIT_BAND_HZ[1])
    form = np.abs(m.db(zt_m[band] / fit.channel_response(f_m[band], p)))
    figures = {
        "bw_error_pct": 100 * abs(bw_m - bw_t) / bw_t,
        "zt_error_db": m.zt_dbohm(f_m, zt_m) - m.zt_dbohm(f_t, zt_t),
        "peaking_error_db": pk_m - pk_t,
        "ripple_error_db": ripple_m - ripple_t,
        "bw_model_mhz": bw_m / 1e6,
        "bw_transistors_mhz": bw_t / 1e6,
        "zt_model_dbohm": m.zt_dbohm(f_m, zt_m),
        "zt_transistors_dbohm": m.zt_dbohm(f_t, zt_t),
        "peaking_model_db": pk_m,
        "peaking_transistors_db": pk_t,
        "ripple_model_db": ripple_m,
        "ripple_transistors_db": ripple_t,
        "va_form_error_db": float(form.max()),
        "cal_code_model": value(log_m, "cal_code"),
        "cal_code_transistors": value(log_t, "cal_code"),
    }
    for k in ["zt_ohm", "f_tia_hz", "f_tia2_hz", "f_p_hz", "q_p", "f_z_hz", "vos_v", "lsb_v", "half_lsb", "a_vdd",
              "idd_a", "idd_pdn_a", "vcm_v", "v_pd_v", "zt_tia_ohm", "gain", "tia_rms_db", "tia_rms_deg", "gs_rms_db",
              "gs_rms_deg", "dac_inl_lsb"]:
        figures[k] = p[k]
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as err:
        sys.exit(f"model: {type(err).__name__}: {err}")
