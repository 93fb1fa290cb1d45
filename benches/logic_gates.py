#!/usr/bin/env python3
"""Bench `logic_gates`: the Icarus reset test of sar_cal on the flow's routed netlist."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flow import MODELS, ROOT, BenchError, flow, run  # noqa: E402

WORK = ROOT / "build" / "flow" / "gates"
TESTBENCH = ROOT / "benches" / "logic" / "sar_cal_tb.sv"

def main():
    netlist = flow(WORK) / "6_final.v"
    binary = WORK / "sar_cal_gates"
    run(["iverilog", "-g2012", "-DGATES", "-o", binary, "-s", "sar_cal_tb", "-s", "sar_cal_known",
         TESTBENCH, ROOT / "benches" / "logic" / "sar_cal_known.sv", netlist,
         MODELS / "sg13g2_stdcell.v", MODELS / "sg13g2_udp.v"], WORK / "iverilog.log")
    text = run(["vvp", "-n", binary], WORK / "vvp.log")
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(failures) != 1:
        raise BenchError(f"the reset test printed {len(failures)} 'failures = N' lines; see {WORK / 'vvp.log'}")
    for line in text.splitlines():
        if line.startswith(("FAIL", "searches checked")):
            print(line)
    print(f"failures = {failures[0]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_gates: {error}", file=sys.stderr)
        sys.exit(1)
