#!/usr/bin/env python3
"""Junction areas and perimeters of an sg13_lv MOS, for the schematic's as/ad/ps/pd.

The kit's subcircuit computes these only when as=0; the leaves give them
explicitly so that every drain and source capacitance is in the netlist.
The formulas are the kit model's own (z1 = 0.34 um end diffusion, z2 = 0.38 um
shared diffusion between fingers), per finger count ng.

    python3 xschem/junctions.py W_um NG   ->  as=..p ad=..p ps=..u pd=..u
"""
import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15  # um


def junctions(w: float, ng: int) -> tuple[float, float, float, float]:
    """Return (as, ad) in um^2 and (ps, pd) in um for total width w um on ng fingers."""
    wf = max(w / ng, WMIN)
    if ng % 2:  # odd: both ends are source/drain ends
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd


if __name__ == "__main__":
    w, ng = float(sys.argv[1]), int(sys.argv[2])
    a_s, a_d, p_s, p_d = junctions(w, ng)
    print(f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")
