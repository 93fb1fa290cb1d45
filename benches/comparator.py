#!/usr/bin/env python3
"""comparator: input offset of the StrongARM comparator at the channel's output common mode."""
from __future__ import annotations

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
from runs import BenchError, run_ngspice, value  # noqa: E402

SEARCH_SPAN = 16e-3  # +/- V; 12 steps resolve 7.8 uV
SEARCH_STEPS = 12
TAU_STEP = 2e-3  # V, differential
TAU_T0 = 40e-9  # s, the step's start


def trip_point(trials: list[tuple[float, int]]) -> float:
    """Midway between the highest input decided 0 and the lowest decided 1."""
    if not trials:
        raise m.MeasureError("no trials")
    low = [x for x, d in trials if d == 0]
    high = [x for x, d in trials if d == 1]
    if len(low) + len(high) != len(trials):
        raise m.MeasureError("a decision is neither 0 nor 1")
    if not low or not high:
        raise m.MeasureError(f"every trial decided {trials[0][1]}: the offset is outside the search")
    lo, hi = max(low), min(high)
    if lo >= hi:
        raise m.MeasureError(f"decisions are not monotonic: 0 at {lo:g} V, 1 at {hi:g} V")
    return (lo + hi) / 2


def step_tau(t_step: np.ndarray, y_step: np.ndarray, t_hold: np.ndarray, y_hold: np.ndarray,
             t0: float, amplitude: float) -> float:
    """Time from t0 for the step run's excess over the hold run to reach 63.2 % of amplitude."""
    if len(t_step) < 2 or len(t_hold) < 2:
        raise m.MeasureError("empty waveform")
    if not (t_step[0] <= t0 < t_step[-1]) or t_hold[-1] < t_step[-1]:
        raise m.MeasureError(f"step at {t0:g} s outside the runs")
    excess = (y_step - np.interp(t_step, t_hold, y_hold)) / amplitude
    if abs(np.interp(t0, t_step, excess)) > 0.1:
        raise m.MeasureError("the runs differ before the step")
    after = t_step >= t0
    t, e = t_step[after], excess[after]
    above = np.nonzero(e >= 1 - np.exp(-1))[0]
    if len(above) == 0:
        raise m.MeasureError("the response never reaches 63 % of the step")
    k = above[0]
    if k == 0:
        return 0.0
    return float(t[k - 1] + (1 - np.exp(-1) - e[k - 1]) * (t[k] - t[k - 1]) / (e[k] - e[k - 1]) - t0)


def inline(path: pathlib.Path) -> str:
    """A deck fragment with its `.include $ROOT/...` lines replaced by the files' text."""
    out = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.I)
        out.append(inline(ROOT / found.group(1)) if found else line)
    return "\n".join(out)


def channel_deck(header: str, netlist: str) -> str:
    return f"""* comparator: the calibrated channel's output common mode and resistance
{header}
{netlist}
{inline(ROOT / "spice/rx_channel.spice")}
.param acsig=0 acvdd=0
{inline(ROOT / "benches/common/channel.inc")}
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
Izout 0 outp DC 0 AC 1
.control
set num_threads=1
{(ROOT / "benches/common/search.inc").read_text()}
op
let vcm = (v(outp) + v(outn)) / 2
echo "chan_vcm = $&vcm"
ac lin 1 1e6 1e6
let zout = mag(v(outp))
echo "chan_zout = $&zout"
.endc
.end
"""


# Each trial reads the second decision, so that the first one's kickback is part of the offset.
def comparator_deck(header: str, netlist: str, vcm: float, rsrc: float) -> str:
    return f"""* comparator: offset search and isolation time constant
{header}
{netlist}
.param vcm={vcm:.6g} rsrc={rsrc:.6g} vd=0 vstep=0 tlow=24.9n tper=50n
Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE({{vdd}} 0 25n 100p 100p {{tlow}} {{tper}})
Ven cmp_en 0 {{vdd}}
Vsp srcp 0 PWL(0 {{vcm+vd/2}} {TAU_T0:g} {{vcm+vd/2}} {TAU_T0 + 0.1e-9:g} {{vcm+vd/2+vstep/2}})
Vsn srcn 0 PWL(0 {{vcm-vd/2}} {TAU_T0:g} {{vcm-vd/2}} {TAU_T0 + 0.1e-9:g} {{vcm-vd/2-vstep/2}})
Rsp srcp inp {{rsrc}}
Rsn srcn inn {{rsrc}}
Cpinp inp 0 {{cload}}
Cpinn inn 0 {{cload}}
Xsa inp inn clk cmp_en cmp vdd 0 strongarm
* the SR latch starts set rather than metastable from the operating point
.ic v(xsa.q)=0 v(xsa.qb)={{vdd}}
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmp vdd xsa.gp xsa.gn

* binary search; each trial decides at 25 and 75 ns and is read at 98 ns. A transient that
* stops short ('timestep too small') is run again with a finer step.
let lo = -{SEARCH_SPAN:g}
let hi = {SEARCH_SPAN:g}
let n = 0
while n lt {SEARCH_STEPS}
  let x = (lo + hi) / 2
  alterparam vd = $&x
  reset
  tran 200p 98n
  let last = length(time) - 1
  if time[last] lt 97.9e-9
    destroy
    reset
    tran 20p 98n
    let last = length(time) - 1
  end
  let d = v(cmp)[last] gt 0.5 * v(vdd)[last]
  let tend = time[last]
  echo "trial $&x $&d $&tend"
  if d
    let hi = x
  else
    let lo = x
  end
  destroy
  let n = n + 1
end

* isolation: one decision at 25 ns, clock low to 225 ns, input step at {TAU_T0 * 1e9:g} ns
let va = (lo + hi) / 2 + {TAU_STEP:g}
alterparam vd = $&va
alterparam tlow = 200n
alterparam tper = 400n
alterparam vstep = {TAU_STEP:g}
reset
tran 100p 100n
let gd = v(xsa.gp) - v(xsa.gn)
wrdata tau_step.dat gd
destroy
alterparam vstep = 0
reset
tran 100p 100n
let gd = v(xsa.gp) - v(xsa.gn)
wrdata tau_hold.dat gd
.endc
.end
"""


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    log = run_ngspice(channel_deck(header, netlist), "channel", run)
    vcm, rsrc = value(log, "chan_vcm"), value(log, "chan_zout")
    if not (0.2 < vcm < 1.4 and 10 < rsrc < 10e3):
        raise BenchError(f"channel operating point out of range: vcm {vcm:g} V, |Zout| {rsrc:g} ohm")

    log = run_ngspice(comparator_deck(header, netlist, vcm, rsrc), "comparator", run)
    found = re.findall(r"^trial (\S+) (\S+) (\S+)", log, re.M)
    if len(found) != SEARCH_STEPS:
        raise BenchError(f"{len(found)} trials of {SEARCH_STEPS}")
    if any(float(end) < 97.9e-9 for _, _, end in found):
        raise BenchError("a trial's transient stopped short")
    trials = [(float(x), int(float(d))) for x, d, _ in found]
    offset = trip_point(trials)
    ts, ys = m.read_wrdata(run / "tau_step.dat")
    th, yh = m.read_wrdata(run / "tau_hold.dat")
    if min(ts[-1], th[-1]) < 99.9e-9:
        raise BenchError("an isolation transient stopped short")
    tau = step_tau(ts, ys["gd"], th, yh["gd"], TAU_T0, TAU_STEP)

    # offset: the V(inp) - V(inn) above which cmp is 1
    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"vcm_v = {vcm:.6g}")
    print(f"rsrc_ohm = {rsrc:.6g}")
    print(f"tau_iso_ns = {1e9 * tau:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, m.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"comparator: {error}")
