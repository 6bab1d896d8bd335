"""Datasheet and README results from one sign-off run."""
import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hogback import plots, results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "docs"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

PINS = {
    "vdda": ("supply", "pump, error amplifier, VCO and filter, 1.62 to 1.98 V"),
    "vddd": ("supply", "PFD, divider and N controller, at the same voltage as vdda"),
    "vss": ("ground", "the one ground"),
    "ibias": ("in, analog", "10 uA bias current from the SoC, into the pump's NMOS diode"),
    "ref": ("in", "32 MHz CMOS reference clock, vddd levels"),
    "rst_n": ("in", "active-low reset of the N controller, which then loads N = 28"),
    "n4": ("in", "N, bit 4 (N = 16 to 31 on n4..n0; 27 to 29 in band)"),
    "n3": ("in", "N, bit 3"),
    "n2": ("in", "N, bit 2"),
    "n1": ("in", "N, bit 1"),
    "n0": ("in", "N, bit 0"),
    "n_err": ("out", "high while the pins hold an N outside 27 to 29 (the loop keeps the last valid N)"),
    "out": ("out", "LO output, full swing, into the transceiver's LO buffer (50 fF)"),
}

CONDITIONS = [
    ("supply vdda = vddd", "1.62", "1.8", "1.98", "V"),
    ("temperature", "-40", "27", "85", "C"),
    ("reference frequency", "", "32", "", "MHz"),
    ("ibias", "", "10", "", "uA"),
    ("N", "27", "28", "29", ""),
    ("load on out", "", "50", "", "fF"),
]

# cp and ea are drawn and extracted in every bench that holds them
BENCH_SOURCE = {
    "cp": "extracted",
    "loop": "schematic, cp and ea extracted",
    "spo": "schematic, cp and ea extracted",
    "ea": "schematic, cp and ea extracted",
    "nsel": "schematic, cp and ea extracted",
    "vco": "schematic",
    "divmax": "schematic",
    "pfd": "schematic",
    "model": "model",
    "logic": "logic",
    "reset": "logic",
    "flow": "logic",
}


def specs(name):
    """Rows of a configuration and its included limits, in their order."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    rows = []
    if "include" in config:
        rows += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def values(build, name):
    path = build / name / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"datasheet: {path} is missing")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)
    return table


def statuses(build, name):
    """Status words of signoff's own table, by the row's description."""
    path = build / name / "spec" / "table.md"
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = cells[7]
    return found


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts)


def source_of(spec):
    bench = spec["figure"].split(".")[0]
    return BENCH_SOURCE[bench]


def worst(spec, records):
    """The record farthest towards its limit (the limit's side signoff judges)."""
    def margin(record):
        value = float(record["value"])
        gaps = []
        if "min" in spec:
            gaps.append(value - spec["min"])
        if "max" in spec:
            gaps.append(spec["max"] - value)
        return min(gaps) if gaps else 0.0
    return min(records, key=margin)


def performance(build, run):
    lines = ["| Parameter | Limit | Figure | Unit | Where | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for name in ("hogback", "cpcore"):
        table = values(build, name)
        status = statuses(build, name)
        for spec in specs(name):
            if name == "cpcore" and spec["name"] != "cp_match_mismatch":
                continue
            records = [r for r in table.get(spec["name"], []) if r["value"] not in ("", "nan")]
            word = status.get(spec["about"], "not in the run's table")
            if records:
                record = worst(spec, records)
                figure = f"{float(record['value']):.4g}"
                where = record["where"]
            else:
                figure, where = "", ""
            label = spec["about"] + (" (cpcore)" if name == "cpcore" else "")
            lines.append(f"| {label} | {limit_text(spec)} | {figure} | {spec.get('unit', '')} | {where} | "
                         f"{source_of(spec)} | {word} |")
    return "\n".join(lines)


def printed(log, key):
    """The last `key = value` line of a run's log, or None."""
    found = None
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(rf"^{re.escape(key)}\s*=\s*(\S+)", line)
            if match:
                found = match.group(1)
    return None if found is None else float(found)


def table(path, skip=0):
    if not path.exists():
        raise SystemExit(f"datasheet: {path} is missing")
    return np.loadtxt(path, skiprows=skip)


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_vco(build, out):
    runs = sorted((build / "hogback" / "spec" / "vco").glob("*"))
    if not runs:
        raise SystemExit("datasheet: no vco runs in the build")
    keys = ["f_lo_mhz"] + [f"f{k:02d}_mhz" for k in range(6, 13)] + ["f_hi_mhz"]
    volts = np.arange(0.5, 1.31, 0.1)
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for run in runs:
        freqs = [printed(run / "run.log", key) for key in keys]
        if any(f is None for f in freqs):
            raise SystemExit(f"datasheet: {run} lacks a VCO point")
        corner = run.name.split("_temp_")[0]
        axis.plot(volts, freqs, lw=0.8, color={"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue",
                                               "ff_cold": "tab:green"}.get(corner, "0.5"))
    for f in (864, 928):
        axis.axhline(f, color="0.6", lw=0.6, ls="--")
    axis.set_xlabel("vc, V")
    axis.set_ylabel("f(out), MHz")
    axis.set_title("VCO tuning: tt black, ss_hot red, ss_cold blue, ff_cold green;\n"
                   "each at -40 and 85 C, 1.62 and 1.98 V; ss_hot and ss_cold coincide (vco bench, schematic)", fontsize=9)
    save(fig, out)


def plot_mismatch(build, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        found = [printed(run / "run.log", "mismatch_pct")
                 for run in sorted((build / "cpcore" / "spec" / "cp").glob(f"{corner}_sample_*"))]
        found = [v for v in found if v is not None]
        if not found:
            raise SystemExit(f"datasheet: no cp mismatch samples at {corner}")
        axis.hist(found, bins=12, histtype="step", label=f"{corner}: mean {statistics.mean(found):+.2f}, "
                  f"sigma {statistics.stdev(found):.2f} %")
    axis.set_xlabel("UP/DN mismatch, worst over vc 0.5 to 1.3 V, %")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.set_title("Pump mismatch, 30 samples a corner (cp bench, extracted core)", fontsize=9)
    save(fig, out)


def plot_ea(build, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, colour in zip(CORNERS, ("k", "tab:red", "tab:blue", "tab:green")):
        data = table(build / "hogback" / "spec" / "ea" / corner / "ea_gain_off_0.9.txt", 1)
        top.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), color=colour, lw=0.8, label=corner)
        bottom.semilogx(data[:, 0], data[:, 2], color=colour, lw=0.8)
    top.axhline(0, color="0.6", lw=0.6)
    top.set_ylabel("loop gain, dB")
    top.legend(fontsize=7)
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    top.set_title("Servo loop gain, switches off, vc = 0.9 V (ea bench, cp and ea extracted)", fontsize=9)
    save(fig, out)


def plot_pump(build, out):
    data = table(build / "hogback" / "spec" / "model" / "tt" / "pump.txt", 1)
    vc, both, dn, up_alone = data[:, 0], -data[:, 1], data[:, 2], -data[:, 3]
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.plot(vc, (both + dn) * 1e6, label="I_up (both on, net, plus I_dn)")
    axis.plot(vc, dn * 1e6, label="I_dn")
    axis.plot(vc, up_alone * 1e6, lw=0.8, ls="--", label="UP on alone (servo pulled by DN into rep)")
    axis.axvspan(0.5, 1.3, color="0.92")
    axis.set_xlabel("vc, V")
    axis.set_ylabel("current, uA")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.set_title("Pump currents at tt, DC sweeps (model bench, cp and ea extracted)", fontsize=9)
    save(fig, out)


def plot_phase_noise(build, out):
    data = table(build / "hogback" / "spec" / "model" / "tt" / "pn.txt")
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    for column, label in ((1, "total"), (2, "VCO, shaped by the loop"), (3, "pump"), (4, "filter resistor"),
                          (5, "VCO free-running")):
        axis.semilogx(data[:, 0], data[:, column], lw=1.2 if column == 1 else 0.8, label=label)
    axis.axvline(1e6, color="0.6", lw=0.6)
    axis.set_xlabel("offset, Hz")
    axis.set_ylabel("L(f), dBc/Hz")
    axis.set_ylim(-160, -40)
    axis.legend(fontsize=7)
    axis.set_title("Phase noise at tt, an estimate from .noise of one ring stage, the pump and R (model)", fontsize=9)
    save(fig, out)


def pending_keys():
    keys = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def ports():
    text = (ROOT / "cells" / "hogback.spice").read_text()
    match = re.search(r"^\.subckt hogback (.+)$", text, re.MULTILINE)
    names = match.group(1).split()
    unknown = [name for name in names if name not in PINS]
    if unknown:
        raise SystemExit(f"datasheet: no description for pins {unknown}")
    return names


def write(build, run, extra_plots):
    pins = "\n".join(f"| {name} | {PINS[name][0]} | {PINS[name][1]} |" for name in ports())
    conditions = "\n".join(f"| {c[0]} | {c[1]} | {c[2]} | {c[3]} | {c[4]} |" for c in CONDITIONS)
    open_items = ", ".join(f"`{key}`" for key in pending_keys()) or "none"
    diagram = (ROOT / "README.md").read_text().split("```")[1].strip("\n")
    figures = "\n\n".join(f"![{caption}]({path})\n\n{caption}." for path, caption in extra_plots)
    text = f"""<!-- generated by `python3 -m hogback.datasheet`; do not edit by hand -->
# hogback-synth datasheet

hogback-synth is an integer-N frequency synthesizer for the local oscillator of a sub-GHz ISM
transceiver, on SKY130 at 1.8 V. It takes a 32 MHz reference and gives 864, 896 or 928 MHz for
N = 27, 28 or 29, set on pins. The charge pump's UP current is servoed to its DN current through a
replica branch held at the control voltage, so the static phase offset stays small over corners and
mismatch without trim.

Every figure below comes from one run: {run}. Each row names its source. "model" is the Python loop
model fed by block simulations at the same corner, "schematic" is the hand-written netlist with
estimated wire loads (the pump core cp and ea extracted from layout in every bench), "extracted" is
the drawn pump core alone, and "logic" is the N controller's own benches and flow.

## Block diagram

```
{diagram}
```

## Pins

| Pin | Direction | Function |
|---|---|---|
{pins}

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
{conditions}

## Performance

The figure is the worst over the corners (tt; ss at 85 C and -40 C with 1.62 V; ff at -40 C with
1.98 V) and, where the row asks, over 30 mismatch samples (mean +- 3 sigma). The status is the
sign-off's own word for the row.

{performance(build, run)}

The power row is the loop bench's supply power with the N controller in the loop through d_cosim,
which draws no supply current there. Its flow estimates 29 uW at tt, to be added to the row's
figure.

## Curves

{figures}

## Open items

The run left these items open in signoff/pending, each with its figure and reason there:
{open_items}.
"""
    (DOCS / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hogback.datasheet")
    parser.add_argument("--run", required=True, help="names the run that made the figures")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--verdict", action="append", default=[], metavar="NAME=LINE")
    args = parser.parse_args(argv)
    build = Path(args.build)
    made = []
    plots.plot_loop(build / "hogback" / "spec" / "loop" / "tt" / "loop.txt", DOCS / "loop_tt.png", 28, 32e6,
                    f"Lock from rest at tt, N = 28 (loop bench; {args.run})")
    made.append(("loop_tt.png", "Lock from rest at tt: f(out) per reference cycle and vc (loop bench, "
                 "schematic with cp and ea extracted)"))
    plot_vco(build, DOCS / "vco_tuning.png")
    made.append(("vco_tuning.png", "VCO tuning at every corner and both ends of supply and temperature "
                 "(vco bench, schematic)"))
    plot_mismatch(build, DOCS / "cp_mismatch.png")
    made.append(("cp_mismatch.png", "Pump UP/DN mismatch over 30 samples a corner (cp bench, extracted)"))
    plot_ea(build, DOCS / "ea_gain.png")
    made.append(("ea_gain.png", "Loop gain of the pump's servo at each corner (ea bench, cp and ea extracted)"))
    plot_pump(build, DOCS / "cp_currents.png")
    made.append(("cp_currents.png", "Pump currents against vc at tt (model bench's DC sweeps, cp and ea extracted)"))
    plot_phase_noise(build, DOCS / "phase_noise.png")
    made.append(("phase_noise.png", "Phase noise at tt, an estimate from .noise (model)"))
    made.append(("layout_cp.png", "The drawn pump (layout/cpcore.py)"))
    write(build, args.run, made)
    results.main(["--run", args.run, "--build", args.build] + sum((["--verdict", v] for v in args.verdict), []))
    print("datasheet: docs/datasheet.md and its plots written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
