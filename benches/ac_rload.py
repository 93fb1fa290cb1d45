#!/usr/bin/env python3
"""ac_rload: bandwidth of the channel over that of the same channel with resistor loads."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
from runs import BenchError, run_ngspice, value  # noqa: E402

RL_W = 4e-6  # reference rppd width: about 17 + 65 ohm per um of length


# The stage's devices are found by their schematic names (XML_, XMT_, XMB_, XRB_, XCG_), so both
# versions simulate the schematic stage even where signoff's netlist holds the extracted one.
def reference_gain_stage(netlist: str) -> str:
    """The netlist with each side's M_L, triodes, RB and gate capacitors replaced by one rppd
    from vdd to the output, and the bleeds by ideal current sources."""
    mt = re.search(r"^\.subckt gain_stage_sch .*?^\.ends.*?$", netlist, re.M | re.S | re.I)
    if not mt:
        sys.exit("ac_rload: no gain_stage subcircuit in the netlist")
    body = mt.group(0).splitlines()
    kept, dropped = [], {"ML": 0, "MT": 0, "MB": 0, "RB": 0, "CG": 0}
    for line in body:
        name = line.split()[0].upper() if line.strip() else ""
        role = re.match(r"^X(ML|MT|MB|RB|CG)_", name)
        if role:
            dropped[role.group(1)] += 1
            continue
        kept.append(line)
    if dropped["ML"] != 2 or dropped["MB"] != 2 or dropped["MT"] < 2:
        sys.exit(f"ac_rload: gain_stage devices not found by name (M_L, bleed, triode: {dropped})")
    ends = kept.pop()
    kept += [
        "* reference loads of bw_ratio",
        f"XRL_P vdd outp vss rppd w={RL_W} l={{rl_l}} m=1 b=0",
        f"XRL_N vdd outn vss rppd w={RL_W} l={{rl_l}} m=1 b=0",
        "IBL_P vdd outp DC {ibl_p}",
        "IBL_N vdd outn DC {ibl_n}",
        ends,
    ]
    return netlist[: mt.start()] + "\n".join(kept) + netlist[mt.end():]


def inline(path: pathlib.Path) -> str:
    """A deck fragment with its `.include $ROOT/...` lines read in, as signoff does for plain decks."""
    out = []
    for line in path.read_text().splitlines():
        mt = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.I)
        out.append(inline(ROOT / mt.group(1)) if mt else line)
    return "\n".join(out)


GS_LINE = "xgs   tia_m tia_r outp outn vtune vb_bleed vcm vdd vss gain_stage"


def schematic_gain_stage() -> str:
    """The gain stage's schematic netlist under the name gain_stage_sch."""
    text = (ROOT / "build/netlist/gain_stage.spice").read_text()
    if not re.search(r"^\.subckt gain_stage ", text, re.M):
        sys.exit("ac_rload: no gain_stage subcircuit in build/netlist/gain_stage.spice")
    return re.sub(r"^\.subckt gain_stage ", ".subckt gain_stage_sch ", text, flags=re.M)


def bench_text() -> str:
    """rx_channel and channel.inc, with the stage's schematic and estimated wiring in place of the stage."""
    channel = inline(ROOT / "spice/rx_channel.spice")
    if GS_LINE not in channel:
        sys.exit("ac_rload: the gain stage instance of rx_channel_core is not as expected")
    channel = channel.replace(GS_LINE, GS_LINE + "_sch\n"
                              "xwire_gs tia_m tia_r outp outn vcm vtune vb_bleed vss wire_loads_gain_stage")
    return "\n".join([
        channel,
        ".param acsig=1 acvdd=0",
        inline(ROOT / "benches/common/channel.inc"),
        "xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel",
    ]) + "\n"


def ac_sweep(name: str) -> str:
    """Control lines: the AC sweep of Zt (1 A of signal) into NAME.dat."""
    return f"ac dec 50 1e6 10e9\nlet zt = v(outp) - v(outn)\nwrdata {name}.dat zt"


GS = "xrx.xcore.xgs"


def op_lines(prefix: str) -> str:
    """Control lines that echo the stage's operating currents (A) and output DC (V)."""
    lines = []
    for dev, model, tag in [("xmin_p", "nsg13_lv_nmos", "i_in_p"), ("xmin_n", "nsg13_lv_nmos", "i_in_n")]:
        lines.append(f"let {tag} = abs(@n.{GS}.{dev}.{model}[ids])")
        lines.append(f'echo "{prefix}{tag} = $&{tag}"')
    lines.append("let vo_p = v(outp)")
    lines.append("let vo_n = v(outn)")
    lines.append(f'echo "{prefix}vout_p = $&vo_p"')
    lines.append(f'echo "{prefix}vout_n = $&vo_n"')
    return "\n".join(lines)


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + schematic_gain_stage()
    search = (ROOT / "benches/common/search.inc").read_text()
    text = bench_text()

    # the channel as built
    ai = f"""* ac_rload: the channel with its active-inductor loads
{header}
{netlist}
{text}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{search}
op
{op_lines("ai_")}
let i_ml_p = abs(@n.{GS}.xml_p.nsg13_lv_pmos[ids])
let i_ml_n = abs(@n.{GS}.xml_n.nsg13_lv_pmos[ids])
let i_b_p = abs(@n.{GS}.xmb_p.nsg13_lv_pmos[ids])
let i_b_n = abs(@n.{GS}.xmb_n.nsg13_lv_pmos[ids])
echo "ai_i_ml_p = $&i_ml_p"
echo "ai_i_ml_n = $&i_ml_n"
echo "ai_i_bleed_p = $&i_b_p"
echo "ai_i_bleed_n = $&i_b_n"
{ac_sweep("ai")}
.endc
.end
"""
    log1 = run_ngspice(ai, "ai", run)
    code = int(round(value(log1, "cal_code")))
    f, d = m.read_wrdata(run / "ai.dat")
    zt_ai = d["zt"]
    target_db = m.zt_dbohm(f, zt_ai)
    ibl_p, ibl_n = value(log1, "ai_i_bleed_p"), value(log1, "ai_i_bleed_n")

    # the reference at the same code, its rppd length searched for equal |Zt(1 MHz)|
    ref_netlist = reference_gain_stage(netlist)
    ref = f"""* ac_rload: the reference with rppd loads and ideal bleed sources
{header}
.param rl_l=3e-6 ibl_p={ibl_p} ibl_n={ibl_n}
{ref_netlist}
{text}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = {code}
reset
* bisection on log(l): |Zt(1 MHz)| rises with the load resistance
let lo = 0.3e-6
let hi = 60e-6
let k = 0
let err = 1
while k lt 40
  let mid = sqrt(lo * hi)
  alterparam rl_l = $&mid
  reset
  ac lin 1 1e6 1e6
  let err = db(v(outp) - v(outn)) - {target_db}
  if abs(err) lt 0.02
    break
  end
  if err lt 0
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
echo "ref_match_db = $&err"
echo "ref_rl_l = $&mid"
op
{op_lines("ref_")}
{ac_sweep("ref")}
.endc
.end
"""
    log2 = run_ngspice(ref, "ref", run)
    match = value(log2, "ref_match_db")
    if abs(match) > 0.1:
        sys.exit(f"ac_rload: the reference's |Zt(1 MHz)| differs by {match:.3f} dB")
    f2, d2 = m.read_wrdata(run / "ref.dat")
    zt_ref = d2["zt"]
    bw_ai, bw_ref = m.bw_hz(f, zt_ai), m.bw_hz(f2, zt_ref)
    rl_l = value(log2, "ref_rl_l")

    figures = {
        "bw_ratio": bw_ai / bw_ref,
        "bw_mhz": bw_ai / 1e6,
        "bw_ref_mhz": bw_ref / 1e6,
        "zt_dbohm": target_db,
        "zt_ref_dbohm": m.zt_dbohm(f2, zt_ref),
        "peaking_ref_db": m.peaking_db(f2, zt_ref),
        "rl_l_um": rl_l * 1e6,
        "rl_ohm_nominal": 70e-6 / RL_W + 260.0 * rl_l / RL_W,
        "cal_code": float(code),
    }
    for side in ("p", "n"):
        i_in = value(log1, f"ai_i_in_{side}")
        i_ml = value(log1, f"ai_i_ml_{side}")
        i_bl = value(log1, f"ai_i_bleed_{side}")
        figures[f"ai_i_in_{side}_ua"] = 1e6 * i_in
        figures[f"ai_i_ml_{side}_ua"] = 1e6 * i_ml
        figures[f"ai_i_bleed_{side}_ua"] = 1e6 * i_bl
        figures[f"ai_vout_{side}_v"] = value(log1, f"ai_vout_{side}")
        i_in_ref = value(log2, f"ref_i_in_{side}")
        ibl = ibl_p if side == "p" else ibl_n
        figures[f"ref_i_in_{side}_ua"] = 1e6 * i_in_ref
        figures[f"ref_i_bleed_{side}_ua"] = 1e6 * ibl
        # what the rppd carries: the pair's current less the ideal bleed (the sense
        # resistors' microamps aside)
        figures[f"ref_i_load_{side}_ua"] = 1e6 * (i_in_ref - ibl)
        figures[f"ref_vout_{side}_v"] = value(log2, f"ref_vout_{side}")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        sys.exit(f"ac_rload: {err}")
