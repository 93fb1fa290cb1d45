#!/usr/bin/env python3
"""Bench `flow`: sar_cal through the sg13g2_stdcell OpenROAD flow, then its timing, DRC, area and power."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
PDK_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
SDC = ROOT / "flow" / "constraint.sdc"
DERATE = 0.05

# The kit's extraction rules are nominal only. The slow corner takes 12 % more capacitance and
# the fast one 12 % less, about the spread of the kit's min and max Magic rule sets.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"

DRC_DECKS = [
    # name, deck, mode, rules that must be declared, end-of-run line
    ("main", PDK_TECH / "klayout/tech/drc/ihp-sg13g2.drc", "deep", {"Act.a", "Cnt.c", "M1.b", "TM2.a"},
     r"tables '[\w ]+' completed"),
    ("maximal", PDK_TECH / "klayout/tech/drc/rule_decks/sg13g2_maximal.drc", "flat", {"NW.a", "LU.a"},
     r"maximum ruleSet completed"),
]


class BenchError(Exception):
    pass


def run(argv, log, cwd=None, env=None):
    with open(log, "w") as out:
        code = subprocess.run([str(word) for word in argv], stdout=out, stderr=subprocess.STDOUT,
                              cwd=cwd, env=env).returncode
    text = Path(log).read_text(errors="replace")
    if code:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{Path(str(argv[0])).name} failed ({code}); see {log}\n{tail}")
    return text


def openroad(name, script):
    path = WORK / "sta" / f"{name}.tcl"
    path.write_text(script)
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", path], path.with_suffix(".log"),
               cwd=path.parent)
    if not re.search(r"^END OF SCRIPT$", text, re.M):
        raise BenchError(f"openroad stopped early; see {path.with_suffix('.log')}")
    return text


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def flow(work):
    """The whole flow from a clean folder: results/ihp-sg13g2/sar_cal/base."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / "ihp-sg13g2" / "sar_cal", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run([ROOT / "flow" / "run.sh"], work / "flow.log", cwd=ROOT, env=os.environ | {"FLOW_WORK": str(work)})
    results = work / "results" / "ihp-sg13g2" / "sar_cal" / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        if not (results / name).is_file() or not (results / name).stat().st_size:
            raise BenchError(f"the flow left no {name} in {results}")
    return results


def spef(results, corner, scale):
    """The flow's extraction with its capacitance scaled for the corner."""
    text = (results / "6_final.spef").read_text()
    if "*D_NET" not in text or text.count("*C_UNIT 1 PF") != 1:
        raise BenchError("6_final.spef holds no routed net or no '*C_UNIT 1 PF'")
    path = WORK / "sta" / f"{corner}.spef"
    path.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF"))
    return path


LOAD = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# derates set here, whatever the SDC holds
set_timing_derate -early -cell_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -net_delay {late}

read_spef {spef}
report_parasitic_annotation -report_unannotated
# output pins that drive no net (the clock tree's balancing loads) have no parasitics to carry
foreach inst [[ord::get_db_block] getInsts] {{
  foreach it [$inst getITerms] {{
    if {{[$it isOutputSignal] && [$it getNet] eq "NULL"}} {{puts "NO NET [$inst getName]/[[$it getMTerm] getName]"}}
  }}
}}
"""

TIMING = """puts "CHECK SETUP BEGIN"
check_setup -verbose
puts "CHECK SETUP END"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "MAX END"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "MIN END"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# The counts crash openroad unless the check has run once.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
puts "END OF SCRIPT"
"""

POWER = """report_power -digits 6
report_design_area
set die [[ord::get_db_block] getDieArea]
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "END OF SCRIPT"
"""


def session(results, corner, lib, spef_path, script):
    text = openroad(corner, LOAD.format(odb=results / "6_final.odb", lib=PLATFORM / "lib" / lib, sdc=SDC,
                                        spef=spef_path, early=1 - DERATE, late=1 + DERATE) + script)
    counted = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    if not counted:
        raise BenchError(f"{corner}: no parasitic annotation report; see {WORK / 'sta' / corner}.log")
    listed = re.findall(r"^ (\S+)$", text[counted.end():].split("Found", 1)[0], re.M)
    unconnected = set(re.findall(r"^NO NET (\S+)$", text, re.M))
    if len(listed) != int(counted[1]) or set(listed) - unconnected:
        raise BenchError(f"{corner}: some drivers carry no parasitics; see {WORK / 'sta' / corner}.log")
    return text


def timing(results, corner, lib, scale):
    """(setup slack, hold slack, electrical violations) in ns, with the corner alone loaded."""
    text = session(results, corner, lib, spef(results, corner, scale), TIMING)
    unchecked = one(r"^CHECK SETUP BEGIN\n((?:.*\n)*?)CHECK SETUP END$", text, f"{corner} check_setup").strip()
    if unchecked:
        raise BenchError(f"{corner}: check_setup found unconstrained or unclocked paths:\n{unchecked}")
    worst = {}
    for side, block in (("max", text.split("MAX END")[0]), ("min", text.split("MAX END")[1].split("MIN END")[0])):
        slacks = [float(value) for value in re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", block, re.M)]
        if not slacks:
            raise BenchError(f"{corner}: no {side} path was reported")
        reported = float(one(rf"^worst slack {side} (-?[\d.]+)$", text, f"{corner} worst slack {side}"))
        worst[side] = min(slacks + [reported])
    electrical = sum(map(int, one(r"^electrical (\d+ \d+ \d+)$", text, f"{corner} electrical checks").split()))
    return worst["max"], worst["min"], electrical


def power_and_area(results):
    """Total power in uW at the typical corner (default activities, 20 MHz), die and cell area in um2."""
    text = session(results, "typical", TYPICAL_LIB, results / "6_final.spef", POWER)
    total = float(one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "report_power total"))
    cells = float(one(r"^Design area ([\d.]+) um\^2", text, "report_design_area"))
    width, height = map(float, one(r"^die ([\d.]+ [\d.]+)$", text, "die area").split())
    return total * 1e6, width * height, cells


SLEEP = """read_vcd -scope sar_cal_sleep/dut {vcd}
report_activity_annotation
report_power -digits 6
puts "END OF SCRIPT"
"""
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
TYPICAL_VDD = 1.2


def sleep_power(results):
    """Power of the routed logic powered down (uW), from a VCD of its netlist asleep, at the typical corner."""
    folder = WORK / "sleep"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sleep.vcd").unlink(missing_ok=True)
    binary = folder / "sar_cal_sleep"
    run(["iverilog", "-g2012", "-o", binary, "-s", "sar_cal_sleep", ROOT / "benches" / "logic" / "sar_cal_sleep.sv",
         results / "6_final.v", MODELS / "sg13g2_stdcell.v", MODELS / "sg13g2_udp.v"], folder / "iverilog.log")
    text = run(["vvp", "-n", binary], folder / "vvp.log", cwd=folder)
    if "FAIL" in text or "asleep from" not in text or not (folder / "sleep.vcd").is_file():
        raise BenchError(f"the power-down simulation did not end asleep; see {folder / 'vvp.log'}")
    text = session(results, "sleep", TYPICAL_LIB, results / "6_final.spef", SLEEP.format(vcd=folder / "sleep.vcd"))
    annotated = int(one(r"^vcd\s+(\d+)$", text, "activity annotation from the VCD"))
    unannotated = int(one(r"^unannotated\s+(\d+)$", text, "pins without activity"))
    if not annotated or unannotated:
        raise BenchError(f"the VCD annotated {annotated} pins and left {unannotated}; see {WORK / 'sta' / 'sleep'}.log")
    return float(one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "report_power total")) * 1e6


def drc(gds):
    """Markers of the kit's main and maximal KLayout decks, one thread each."""
    folder = WORK / "drc"
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    for name, deck, mode, expected, finished in DRC_DECKS:
        report = folder / f"{name}.lyrdb"
        report.unlink(missing_ok=True)
        switches = {"input": gds, "topcell": "sar_cal", "report": report, "run_mode": mode, "threads": 1,
                    "log": folder / f"{name}.deck.log"}
        argv = ["klayout", "-b", "-r", deck] + [word for key, value in switches.items() for word in ("-rd", f"{key}={value}")]
        text = run(argv, folder / f"{name}.log")
        if not re.search(finished, text):
            raise BenchError(f"DRC deck {name} stopped early; see {folder / name}.log")
        try:
            tree = ElementTree.parse(report).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise BenchError(f"DRC deck {name} left no readable report: {error}") from None
        if tree.findtext("top-cell") != "sar_cal" or tree.find("items") is None:
            raise BenchError(f"{report} is no report on sar_cal")
        declared = {entry.findtext("name") for entry in tree.iterfind(".//categories/category")}
        if expected - declared:
            raise BenchError(f"DRC deck {name} did not run {sorted(expected - declared)}")
        items = [item.findtext("category", "").strip("'\"") for item in tree.iterfind("items/item")]
        for rule in sorted(set(items)):
            print(f"drc {name} {rule}: {items.count(rule)}", file=sys.stderr)
        total += len(items)
    return total


def main():
    results = flow(WORK)
    (WORK / "sta").mkdir(parents=True, exist_ok=True)

    corners = {corner: timing(results, corner, lib, scale) for corner, (lib, scale) in CORNERS.items()}
    for corner, (setup, hold, electrical) in corners.items():
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns, electrical violations {electrical}", file=sys.stderr)
    power, area, cells = power_and_area(results)
    asleep = sleep_power(results)
    violations = drc(results / "6_final.gds")

    print(f"setup_slack_ns = {min(setup for setup, _, _ in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in corners.values()):.4f}")
    print(f"electrical_violations = {sum(electrical for _, _, electrical in corners.values())}")
    print(f"drc_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cell_area_um2 = {cells:.1f}")
    print(f"power_uw = {power:.2f}")
    print(f"pdn_power_uw = {asleep:.4f}")
    print(f"idd_pdn_ua = {asleep / TYPICAL_VDD:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
