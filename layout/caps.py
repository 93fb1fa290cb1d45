"""Wiring capacitance of nets in an extracted netlist, in total and by the net at the other end."""

import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}

path, *nets = sys.argv[1:]
if not nets:
    sys.exit("usage: caps.py NETLIST NET...")
between = defaultdict(float)
for line in open(path):
    match = re.match(r"C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fap]?)\s*$", line)
    if match:
        farads = float(match[3]) * SCALE[match[4]]
        between[match[1], match[2]] += farads
        between[match[2], match[1]] += farads
for net in nets:
    ends = sorted(((other, value) for (one, other), value in between.items() if one == net), key=lambda end: -end[1])
    if not ends:
        sys.exit(f"{path}: no capacitor on {net}")
    total = sum(value for _, value in ends)
    shown = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in ends if value >= 1e-16)
    print(f"{net}_fF = {total * 1e15:.2f}  ({shown})")
