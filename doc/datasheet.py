#!/usr/bin/env python3
"""Writes doc/datasheet.md from the values of `signoff run` on signoff/rx.toml (extracted) and on
each drawn leaf's configuration, and of the schematic run of signoff/rx.toml, each in its default
folder under build/signoff/: python doc/datasheet.py "NAME OF THE SIGN-OFF RUNS" "NAME OF THE
SCHEMATIC RUN"."""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "doc/datasheet.md"

# where a row's extracted figure comes from, by its bench; every other bench of signoff/rx.toml
# simulates the five leaves extracted, with the routes between them estimated
SOURCE = {
    "model": "model",
    "model_cal": "model, logic by d_cosim",
    "model_sweep": "model, logic by d_cosim",
    "ac_rload": "schematic",
    "logic": "RTL (Icarus)",
    "logic_gates": "routed netlist (Icarus)",
    "flow": "flow (OpenROAD, KLayout)",
}

# the drawn leaves, as signoff/rx.toml names their layouts
LEAVES = [c["name"] for c in tomllib.loads((ROOT / "signoff/rx.toml").read_text()).get("cell", []) if c.get("layout")]
RUNS = pathlib.Path("build/signoff")

PINS = [
    ("vdd", "supply", "1.08 to 1.32 V, 1.2 V typical; one supply for the channel, bias and comparator"),
    ("vss", "ground", ""),
    ("ibias", "input", "50 uA into the pin from vdd"),
    ("pd", "input", "photodiode cathode side; the signal current is drawn out of pd (200 fF photodiode)"),
    ("outp, outn", "output", "differential output, Zt = (V(outp) - V(outn)) / I_signal; drives the sampler (250 fF each) directly"),
    ("clk", "input", "20 MHz, 0 to vdd; the comparator fires on its falling edge"),
    ("cmp_en", "input", "comparator enable from the logic"),
    ("cmp", "output", "comparator decision, 1 when V(outp) > V(outn)"),
    ("code4..code0", "input", "offset DAC code; a higher code raises V(outp) - V(outn) by one step each"),
    ("half", "input", "DAC half step; 1 moves V(outp) - V(outn) down by half a step"),
    ("en", "input", "1 to run, 0 to power down: every bias current off, outp and outn parked at vdd, pd near vss; 0 at power-up"),
]

LOGIC_PINS = [
    ("clk", "input", "20 MHz"),
    ("rst_n", "input", "asynchronous reset, active low; its release is synchronised by two flip-flops"),
    ("en", "input", "the channel's en; synchronised by two flip-flops, it gates the logic's clock while low"),
    ("cmp", "input", "from the channel's comparator, sampled on the rising edge"),
    ("code[4:0]", "output", "to the channel's code4..code0; 16 in reset"),
    ("half", "output", "to the channel's half; 1 while a bit is compared"),
    ("cmp_en", "output", "to the channel's cmp_en; 1 during the search"),
    ("done", "output", "1 once the code is found; the code then holds until the next reset"),
]

SEQUENCE = [
    ("1, 2", "the release passes the reset synchroniser"),
    ("3", "bit 4 is set on trial, half = 1, cmp_en = 1"),
    ("4, 5", "the DAC and the channel settle; the comparator fires on the falling edge after the 5th"),
    ("6", "bit 4 is kept if cmp = 0 and cleared if cmp = 1; bit 3 is set on trial"),
    ("9, 12, 15", "bits 3, 2 and 1 are decided in the same way, each after two settling cycles"),
    ("18", "bit 0 is decided; half = 0, cmp_en = 0, done = 1"),
]


def read_values(run: pathlib.Path) -> dict[str, list[dict]]:
    path = ROOT / run / "spec/values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing")
    rows: dict[str, list[dict]] = {}
    for r in csv.DictReader(open(path)):
        r["value"] = float(r["value"])
        rows.setdefault(r["row"], []).append(r)
    return rows


def limit_text(spec: dict, units: bool = True) -> str:
    unit = f" {spec['unit']}" if spec.get("unit") and units else ""
    parts = [f">= {spec['min']:g}" if "min" in spec else "", f"<= {spec['max']:g}" if "max" in spec else ""]
    text = " and ".join(p for p in parts if p)
    return (text + unit if text else "reported") + (" (stretch)" if spec.get("stretch") else "")


def worst(spec: dict, got: list[dict], units: bool = True) -> str:
    """The worst value over a row's corners and samples with its place, or a reported row's range."""
    unit = f" {spec['unit']}" if spec.get("unit") and units else ""
    if "min" in spec or "max" in spec:
        pick = min if "min" in spec else max
        r = pick(got, key=lambda x: x["value"])
        return f"{r['value']:.4g}{unit} ({r['where']})"
    lo, hi = min(x["value"] for x in got), max(x["value"] for x in got)
    return f"{lo:.4g} .. {hi:.4g}{unit}" if lo != hi else f"{lo:.4g}{unit}"


def source(spec: dict) -> str:
    return SOURCE.get(spec["figure"].split(".")[0], "extraction")


def rx_specs() -> list[dict]:
    """The rows of signoff/rx.toml: the specification's, then the project's own."""
    specs = tomllib.loads((ROOT / "signoff/rx.limits.toml").read_text())["spec"]
    return specs + tomllib.loads((ROOT / "signoff/rx.toml").read_text()).get("spec", [])


def readme_row(spec: dict, schematic: str, extracted: str) -> str:
    fig = f"`{spec['figure']}` {spec.get('unit', '')}".rstrip()
    return f"| {spec['name']} | {fig} | {limit_text(spec, units=False)} | {schematic} | {extracted} | {source(spec)} |"


def sheet_row(spec: dict, schematic: str, extracted: str) -> str:
    return f"| {spec['name']} | {spec['about']} | {limit_text(spec)} | {schematic} | {extracted} | {source(spec)} |"


def outline(cell: str) -> tuple[float, float]:
    """Width and height of a drawn leaf in um, from its GDS's top cell (make layout)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(ROOT / "build/layout" / f"{cell}.gds"))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def one(values: dict, row: str) -> float:
    got = values.get(row)
    if not got:
        sys.exit(f"datasheet: row {row} is not in the run's values")
    return got[0]["value"]


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    name, schematic_name = argv[1], argv[2]
    values = read_values(RUNS / "rx")
    schematic = read_values(RUNS / "rx_schematic")
    leaf_values = {cell: read_values(RUNS / cell) for cell in LEAVES}
    specs = rx_specs()
    leaf_specs = {cell: tomllib.loads((ROOT / f"signoff/{cell}.limits.toml").read_text())["spec"] for cell in LEAVES}
    pending = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]

    text = [
        "# jinpeak-rx datasheet",
        "",
        f"Generated by doc/datasheet.py from the values of {name} (the channel extracted and each",
        f"drawn leaf alone) and of {schematic_name} (the channel on schematics); edits are overwritten.",
        "",
        "jinpeak-rx is the receiver channel of a direct time-of-flight depth sensor on IHP SG13G2. A",
        "shunt-feedback TIA and its matched replica turn the photodiode current into a",
        "pseudo-differential voltage, and a common-source gain stage loaded by active inductors",
        "drives the time-to-digital converter's sampler directly. At start-up a successive-approximation",
        "search on a 5-bit offset DAC, decided by a StrongARM comparator, trims the output offset.",
        "",
        "## Pins",
        "",
        "The channel (rx_channel, and the model model/rx_channel.va with the same pins):",
        "",
        "| Pin | Direction | Range and meaning |",
        "|---|---|---|",
    ]
    text += [f"| {p} | {d} | {m} |" for p, d, m in PINS]
    text += [
        "",
        "The calibration logic (sar_cal):",
        "",
        "| Pin | Direction | Meaning |",
        "|---|---|---|",
    ]
    text += [f"| {p} | {d} | {m} |" for p, d, m in LOGIC_PINS]
    text += [
        "",
        "## Conditions",
        "",
        "The channel works from -20 to 85 C on a supply of 1.08 to 1.32 V. Its figures are taken at",
        "five corners (tt at 1.2 V and 27 C; ss at 1.08 V with wcs resistors and capacitors and ff at",
        "1.32 V with bcs ones, each at -20 and 85 C), each row at the corners it names, with a 200 fF",
        "photodiode and its dark current (1 nA at -20 C, 10 nA at 27 C, 100 nA at 85 C), 50 uA of bias",
        "current and 250 fF on each output. Mismatch samples are the kit's mismatch models with",
        "signoff's fixed seeds.",
        "",
        "## Timing",
        "",
        "en is held low while vdd and ibias come up and raised once both are valid. While en is low the",
        "channel draws its leakage only (row pdn_idd and the goal pdn_total_ua), its outputs are parked",
        "at vdd and the logic holds its code with its clock gated. After en rises the logic waits a wake",
        "count of 1,024 cycles (51.2 us at 20 MHz, after two cycles of en's synchroniser) for the",
        "common-mode loop and the vtune servo, whose settling the row wake measures, then runs the search",
        "that a reset asked for, as in the table below. rst_n is released, with clk running, no sooner",
        "than the wake count (1,024 cycles) after en rises; done then rises on the 18th rising clock edge",
        "(row cal_cycles). A release during the wake count is held until the count ends, so done rises 18",
        "edges after the count's end, not within 64 edges of the release; the row powerup_offset gives",
        "the offset that such a held search leaves, its reset met while en is low at power-up. A reset",
        "after en has stayed high for a whole wake count skips the count: done rises on the 18th rising",
        "clock edge after the release. Lowering en mid-search stops it with done low; it starts over",
        "after the next wake count. The code then holds until the next reset.",
        "",
        "| Rising edge after release | Step |",
        "|---|---|",
    ]
    text += [f"| {e} | {s} |" for e, s in SEQUENCE]
    text += [
        "",
        "## Figures",
        "",
        "Extracted is the channel with all five leaves drawn and extracted (capacitance only) and the",
        "routes between them estimated from the floorplan (spice/wire_loads.spice); schematic keeps every",
        "leaf's schematic with the same route estimates. Source names what the extracted figure comes",
        "from: model is the Verilog-A model fitted at that corner from block benches of the extracted",
        "channel. Worst is over the row's corners and mismatch samples, with its place; a reported row",
        "gives its range. Noise is an estimate from .noise. Magic extracts no substrate and no well",
        "junction: the triode wells' junction is estimated on the outputs.",
        "",
        "| Row | About | Limit | Schematic | Extracted | Source |",
        "|---|---|---|---|---|---|",
    ]
    for s in specs:
        got = values.get(s["name"])
        if got:
            sch = schematic.get(s["name"])
            sch_text = worst(s, sch) if sch else "not in the schematic run"
            text.append(sheet_row(s, sch_text, worst(s, got)))
        else:
            why = "on signoff/pending" if s["name"] in pending or f"rx:spec:{s['name']}" in pending else "not measured"
            text.append(f"| {s['name']} | {s['about']} | {limit_text(s)} | | {why} | |")
    text += [
        "",
        "Each drawn leaf alone, extracted, at its own corners with the other leaves on schematics",
        "(signoff/<leaf>.toml), its outline from its layout:",
        "",
        "| Leaf | Outline (um) | Area (um2) | Row | About | Limit | Worst |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in LEAVES:
        width, height = outline(cell)
        for s in leaf_specs[cell]:
            got = leaf_values[cell].get(s["name"])
            if not got:
                sys.exit(f"datasheet: row {s['name']} is not in the {cell} run's values")
            text.append(f"| {cell} | {width:.1f} x {height:.1f} | {width * height:.0f} | {s['name']} | {s['about']} "
                        f"| {limit_text(s)} | {worst(s, got)} |")
    text += [
        "",
        f"The logic takes {one(values, 'logic_area'):.0f} um2 of standard cells and {one(values, 'logic_power'):.1f} uW at 20 MHz",
        "(rows logic_area and logic_power, from the routed design at the typical Liberty), beside the",
        "channel's power row.",
        "",
        "## Power-down",
        "",
        f"With en low the channel draws {one(values, 'pdn_idd') * 1e3:.0f} nA from vdd at tt (row pdn_idd; the bench's ibias",
        f"excluded) and at most {max(r['value'] for r in values['pdn_idd_hot']) * 1e3:.0f} nA at ff_hot, where leakage is highest (row",
        f"pdn_idd_hot). The logic, its clock gated, draws {one(values, 'logic_pdn') * 1e3:.0f} nA (row logic_pdn, the routed",
        f"design at the typical Liberty), so the two together draw {(one(values, 'pdn_idd') + one(values, 'logic_pdn')) * 1e3:.0f} nA at tt",
        "against the architecture's budget of 1 uA (the goal pdn_total_ua). pd then sits within",
        f"{max(abs(r['value']) for r in values['pdn_pd']):.0f} mV of vss (row pdn_pd) and the outputs within "
        f"{max(abs(r['value']) for r in values['pdn_parked']):.2g} mV of each other (row",
        "pdn_parked). The wake row gives the time from en's rise until the common-mode loop and the",
        "vtune servo have settled: "
        + ", ".join(f"{r['value']:.1f} us at {r['where']}" for r in values['wake'])
        + " (at most 50 us), which",
        "the logic's wake count of 51.2 us covers; doc/wake_corners.md holds the other three corners.",
        "",
        "## Linear output range",
        "",
        "Photodiode pulses of 1 ns keep the channel within 1 dB of its small-signal response up to a",
        f"differential output peak of {one(values, 'linear_range'):.0f} mV at tt (bench pulse). Beyond it the main",
        "TIA's output compresses first, and after a large pulse the TIA stays railed while pd recharges",
        "through RF. The model covers small signals only.",
        "",
        "## Curves",
        "",
        "![Zt at the five corners](zt_corners.png)",
        "![Zt at tt with active-inductor and resistor loads](zt_tt.png)",
        "![Supply ripple at the output](ripple_corners.png)",
        "![Input-referred noise density](noise_corners.png)",
        "![TIA loop gain](tia_loop_tt.png)",
        "![Calibration transient](cal_tt.png)",
        "![Pulse sweep](pulse_tt.png)",
        "",
        "## Layout",
        "",
        "Each leaf is drawn by its own Magic script (layout/<leaf>.tcl) and signed off on its own: DRC,",
        "LVS and its row on its extraction. The channel assembled from them is the next step.",
        "",
    ]
    text += [f"![{cell} layout]({cell}_layout.png)" for cell in LEAVES]
    text += [""]
    OUT.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
