"""Datasheet and README results from one sign-off run."""
import argparse
import ast
import csv
import fnmatch
import operator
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
    "ibias": ("in, analog", "10 uA bias current from the SoC, into the bias block's NMOS diode (the VCO's offset current; a PMOS copy feeds the pump's own diode)"),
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
    "lf": "schematic",
    "model": "model",
    "logic": "logic",
    "reset": "logic",
    "flow": "logic",
}

# benches with no_corners in signoff/hogback.toml: what their rows ran at
NO_CORNERS = {
    "logic": "Icarus, no corner",
    "reset": "Icarus, no corner",
    "flow": "the flow's slow and fast corners (flow/config.mk)",
}


def specs(name):
    """Rows of a configuration and its included limits, in their order; each row's 'locked' says
    whether it is the specification's (the included, locked file) or the project's own."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    rows = []
    if "include" in config:
        rows += [dict(row, locked=True) for row in tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])]
    return rows + [dict(row, locked=False) for row in config.get("spec", [])]


def limits(name):
    """The [[corner]] and [[goal]] entries of a configuration's locked limits."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    return {corner["name"]: corner for corner in locked.get("corner", [])}, locked.get("goal", [])


def values(build, name):
    """{row: [records]} of signoff's values.csv (row, where, value, unit, netlist)."""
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
    if not path.exists():
        raise SystemExit(f"datasheet: {path} is missing")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            found[cells[0]] = cells[7]
    return found


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    marks = ["project"] * (not spec["locked"]) + ["stretch"] * bool(spec.get("stretch"))
    return ", ".join(parts) + (f" ({', '.join(marks)})" if marks else "")


def source_of(spec):
    bench = spec["figure"].split(".")[0]
    return BENCH_SOURCE[bench]


def margin(spec, value):
    """Signoff's margin: the distance to the nearer limit, negative outside."""
    gaps = [sign * (value - spec[key]) for sign, key in ((1, "min"), (-1, "max")) if key in spec]
    return min(gaps, default=0.0)


def parse_where(where):
    """signoff's 'where': 'CORNER[ name=value ...][ sample K]' for a run, or
    'CORNER[ name=value ...], STATISTIC of N samples' for a statistic over samples."""
    point, _, statistic = where.partition(", ")
    words = point.split()
    changes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    samples = re.match(r"(\S+) of (\d+) samples", statistic)
    return {"corner": words[0] if words else "", "changes": changes,
            "statistic": samples.group(1) if samples else "", "samples": int(samples.group(2)) if samples else 0}


def figures(records):
    """(value, parsed where) of the records that hold a number."""
    found = []
    for record in records:
        try:
            value = float(record["value"])
        except ValueError:
            continue
        if np.isfinite(value):
            found.append((value, parse_where(record["where"])))
    return found


def min_typ_max(spec, found):
    """Least and greatest over every corner and sample (for a 3sigma row, signoff's mean - 3 sigma
    and mean + 3 sigma at each corner), and the figure at tt at its nominal supply and temperature:
    the mean of the samples for a statistic row, the worst of the run otherwise; None where absent."""
    if not found:
        return None, None, None
    numbers = [value for value, _ in found]
    at_tt = [(value, where) for value, where in found if where["corner"] == "tt" and not where["changes"]]
    if not at_tt:
        typ = None
    elif at_tt[0][1]["statistic"] == "3sigma":
        typ = statistics.fmean(value for value, _ in at_tt)
    else:
        typ = min((value for value, _ in at_tt), key=lambda value: margin(spec, value))
    return min(numbers), typ, max(numbers)


def unit_of(name, value):
    return {"temp": f"{value} C", "vdd": f"{value} V"}.get(name, f"{name} = {value}")


def conditions(spec, found, corners):
    """The corners, supply and temperature ends and samples the row ran at (what the spec asks, if it has no figure)."""
    bench = spec["figure"].split(".")[0]
    if bench in NO_CORNERS:
        return NO_CORNERS[bench]
    if found:
        names = list(dict.fromkeys(where["corner"] for _, where in found))
        at = {}
        for _, where in found:
            for key, value in where["changes"].items():
                at.setdefault(key, []).append(value)
        samples = max(where["samples"] for _, where in found)
        statistic = found[0][1]["statistic"]
    else:
        names = list(spec.get("corners") or corners)
        at = {key: [str(v) for v in (value if isinstance(value, list) else [value])] for key, value in spec.get("at", {}).items()}
        samples, statistic = spec.get("samples", 0), spec.get("statistic", "")
    names.sort(key=lambda name: list(corners).index(name) if name in corners else len(corners))
    text = ", ".join(names)
    if at:
        text += "; each at " + ", ".join(unit_of(key, " and ".join(dict.fromkeys(at[key]))) for key in at)
    elif len(names) == 1 and names[0] in corners:
        text += f", {corners[names[0]]['vdd']:g} V, {corners[names[0]]['temp']:g} C"
    if samples:
        text += f"; {samples} mismatch samples each" + (", mean +- 3 sigma" if statistic == "3sigma" else "")
    return text + (" (planned: not in the run)" if not found else "")


def pending_match(config, spec, keys):
    """The signoff/pending keys that hold this row open: NAME:spec, NAME:spec:ROW[/ITEM] (with *),
    or a project key equal to the row's name."""
    held = []
    for key in keys:
        parts = key.split(":")
        if len(parts) == 1 and key == spec["name"]:
            held.append(key)
        elif len(parts) >= 2 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) and \
                (len(parts) == 2 or fnmatch.fnmatchcase(spec["name"], parts[2].split("/")[0])):
            held.append(key)
    return held


def status_of(spec, word, held):
    """A short status: signoff's word (met, missed, not measured), stretch marked, pending plainly open."""
    word = word.replace(" on the schematic", "").replace(" (stretch)", "")
    if held:
        # signoff's own keys stand only under a failing row; a project key may hold a met figure open
        word = ("open" if word == "met" else word) + f", signoff/pending ({', '.join(held)})"
    return word + (", stretch" if spec.get("stretch") else "")


def number(value):
    return "" if value is None else f"{value:.4g}"


def performance(build):
    corners, _ = limits("hogback")
    keys = pending_keys()
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source | Limit | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in ("hogback", "cpcore"):
        table = values(build, name)
        status = statuses(build, name)
        for spec in specs(name):
            if name == "cpcore" and spec["name"] != "cp_match_mismatch":
                continue
            found = figures(table.get(spec["name"], []))
            low, typ, high = min_typ_max(spec, found)
            word = status_of(spec, status.get(spec["about"], "not in the run's table"), pending_match(name, spec, keys))
            label = spec["about"] + (" (cpcore)" if name == "cpcore" else "")
            lines.append(f"| {label} | {conditions(spec, found, corners)} | {number(low)} | {number(typ)} | "
                         f"{number(high)} | {spec.get('unit', '')} | {source_of(spec)} | {limit_text(spec)} | {word} |")
    for goal, text, where, value, source, limit, word in goal_rows(build):
        unit = "%" if goal["figure"].endswith("_pct") else ""
        lines.append(f"| {text} | {where} |  | {number(value)} |  | {unit} | {source} | {limit} | {word} |")
    return "\n".join(lines)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"abs": abs, "min": min, "max": max}


def reckon(node, worst):
    """A goal's formula, as signoff reads it: spec.ROW, numbers, + - * /, abs, min and max."""
    match node:
        case ast.Attribute(value=ast.Name(id="spec"), attr=name):
            return worst[name]
        case ast.Constant(value=int(value) | float(value)):
            return value
        case ast.UnaryOp(op=ast.USub()):
            return -reckon(node.operand, worst)
        case ast.BinOp() if type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](reckon(node.left, worst), reckon(node.right, worst))
        case ast.Call(func=ast.Name(id=name)) if name in FUNCTIONS:
            return FUNCTIONS[name](*(reckon(arg, worst) for arg in node.args))
    raise SystemExit(f"datasheet: a goal's formula holds {ast.unparse(node)}, which it cannot reckon")


def goal_rows(build):
    """Each [[goal]] of the locked limits, reckoned from the run's rows as signoff does (spec.ROW is
    the row's worst figure): (text, conditions, value, source, limit, status)."""
    corners, goals = limits("hogback")
    table, rows, keys = values(build, "hogback"), {spec["name"]: spec for spec in specs("hogback")}, pending_keys()
    found = []
    for goal in goals:
        names = re.findall(r"spec\.(\w+)", goal["value"])
        worst = {}
        for name in names:
            numbers = [value for value, _ in figures(table.get(name, []))]
            if numbers:
                worst[name] = min(numbers, key=lambda value: margin(rows[name], value))
        try:
            value = reckon(ast.parse(goal["value"], mode="eval").body, worst)
        except (KeyError, ArithmeticError):
            value = None
        word = "not measured" if value is None else "met" if margin(goal, value) >= 0 else "missed"
        held = [key for key in keys if key.count(":") == 2 and fnmatch.fnmatchcase("hogback", key.split(":")[0])
                and key.split(":")[1:] == ["goals", goal["figure"]]]
        if held:
            word = ("open" if word == "met" else word) + f", signoff/pending ({', '.join(held)})"
        shared = [c for c in corners if all(c in (rows[name].get("corners") or corners) for name in names)]
        where = ", ".join(shared) + (f", {corners[shared[0]]['vdd']:g} V, {corners[shared[0]]['temp']:g} C"
                                     if len(shared) == 1 else "")
        source = " against ".join(dict.fromkeys(source_of(rows[name]) for name in names))
        text = f"goal {goal['figure']} = {goal['value'].replace('spec.', '')}"
        found.append((goal, text, where, value, source, limit_text(dict(goal, locked=True)) + " (goal)", word))
    return found


def corner_text(corners):
    """One clause a corner, from the locked limits."""
    return "; ".join(f"{name}: {c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
                     + (f", passives {c['res']}" if c.get("res") else "") for name, c in corners.items())


def at_corner(build, table, figure, corner, log):
    """A figure at one corner: the run's values.csv row with that figure, else the bench's own log
    in the same run (the model bench prints its lock time at every corner; the row judges tt)."""
    for spec in specs("hogback"):
        if spec["figure"] == figure:
            for value, where in figures(table.get(spec["name"], [])):
                if where["corner"] == corner and not where["changes"] and not where["samples"]:
                    return value
    bench, key = figure.split(".")
    return printed(build / "hogback" / "spec" / bench / corner / log, key)


def agreement(build):
    """Model against transistors at each corner: lock time and the 32 MHz spur."""
    corners, _ = limits("hogback")
    table = values(build, "hogback")
    lines = ["| Corner | Lock time, loop | Lock time, model | Model - loop | Spur at 32 MHz, loop | Spur at 32 MHz, model |",
             "|---|---|---|---|---|---|",
             f"| source | transistors ({BENCH_SOURCE['loop']}) | {BENCH_SOURCE['model']} | | "
             f"transistors ({BENCH_SOURCE['loop']}) | {BENCH_SOURCE['model']} |",
             "| figure | loop.lock_time_ns, ns | model.lock_time_ns, ns | % | loop.spur_dbc, dBc | model.spur_dbc, dBc |"]
    differences = {}
    for corner in corners:
        loop = at_corner(build, table, "loop.lock_time_ns", corner, "run.log")
        model = at_corner(build, table, "model.lock_time_ns", corner, "command.log")
        if loop and model is not None:
            differences[corner] = (model - loop) / loop * 100
        spur_loop = at_corner(build, table, "loop.spur_dbc", corner, "run.log")
        spur_model = at_corner(build, table, "model.spur_dbc", corner, "command.log")
        difference = f"{differences[corner]:+.1f}" if corner in differences else ""
        lines.append(f"| {corner} | {number(loop)} | {number(model)} | {difference} | {number(spur_loop)} | "
                     f"{number(spur_model)} |")
    said = "The limits hold no agreement goal."
    for goal, _, where, value, _, _, word in goal_rows(build):
        if goal["figure"] == "model_agreement_pct":
            reading = f"{value:.1f}% in this run" if value is not None else "no figure in this run"
            said = (f"The locked agreement goal ({goal['figure']}, the model's lock time within {goal['max']:g}% of "
                    f"the transistors') is at tt only ({where}), and the other corners judge nothing: "
                    f"{reading}, {word}.")
    return "\n".join(lines), said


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


def write(build, run, extra_plots, out=DOCS):
    corners, _ = limits("hogback")
    agreement_table, agreement_said = agreement(build)
    pins = "\n".join(f"| {name} | {PINS[name][0]} | {PINS[name][1]} |" for name in ports())
    operating = "\n".join(f"| {c[0]} | {c[1]} | {c[2]} | {c[3]} | {c[4]} |" for c in CONDITIONS)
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
{operating}

## Performance

Figures from: {run}. Min and Max are the least and greatest figure of the row over the corners it
ran at and, where the row asks for mismatch, over its samples: for those rows signoff judges the
mean - 3 sigma and mean + 3 sigma of the samples at each corner, and Min and Max are the outermost
of these. Typ is the figure at tt at its nominal supply and temperature (for a mismatch row, the
mean of its samples there); it is blank where the row did not run there. The corners: {corner_text(corners)}.
Limits from the specification (signoff/hogback.limits.toml) stand plain; 'project' marks the
project's own rows (signoff/hogback.toml), and 'stretch' rows gate nothing. Status is signoff's
own word for the row in this run; a row held in signoff/pending reads as open or missed there.
The loop bench's spur row is measured on transistors, from out's edge times.

{performance(build)}

The two lock rows count from t = 0 of the loop bench, whose operating point has vdda, vddd and the
10 uA ibias on and vc and the filter's C1 at 0 V; a start with the supplies ramping from 0 V takes
longer, by the bias's own start-up. The servo's two rows (phase and gain margin) take the worst of
UP and DN on together (the PFD's reset pulse) and both off (between reference edges), the two
states at lock; UP on alone is not among them.

The power row is the loop bench's supply power with the N controller in the loop through d_cosim,
which draws no supply current there. Its flow estimates 29 uW at tt, to be added to the row's
figure.

## Model against transistors

Figures from: {run}. At each corner, the loop bench's lock from rest and 32 MHz spur on
transistors against the model's at the same corner (Model - loop is the lock-time difference
relative to the loop's).

{agreement_table}

{agreement_said}

## Curves

{figures}

## Open items

The run left these items open in signoff/pending, each with its figure and reason there:
{open_items}.
"""
    (out / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hogback.datasheet")
    parser.add_argument("--run", required=True, help="names the run that made the figures")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--verdict", action="append", default=[], metavar="NAME=LINE")
    parser.add_argument("--out", default=str(DOCS),
                        help="folder for datasheet.md and its plots (default docs/); README.md's results "
                             "are regenerated only when it is docs/")
    parser.add_argument("--no-plots", action="store_true",
                        help="write the text alone, linking the plots already in the folder")
    args = parser.parse_args(argv)
    build, out = Path(args.build), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    made = [
        ("loop_tt.png", "Lock from rest at tt: f(out) per reference cycle and vc (loop bench, "
         "schematic with cp and ea extracted)",
         lambda path: plots.plot_loop(build / "hogback" / "spec" / "loop" / "tt" / "loop.txt", path, 28, 32e6,
                                      f"Lock from rest at tt, N = 28 (loop bench; {args.run})")),
        ("vco_tuning.png", "VCO tuning at every corner and both ends of supply and temperature "
         "(vco bench, schematic)", lambda path: plot_vco(build, path)),
        ("cp_mismatch.png", "Pump UP/DN mismatch over 30 samples a corner (cp bench, extracted)",
         lambda path: plot_mismatch(build, path)),
        ("ea_gain.png", "Loop gain of the pump's servo at each corner (ea bench, cp and ea extracted)",
         lambda path: plot_ea(build, path)),
        ("cp_currents.png", "Pump currents against vc at tt (model bench's DC sweeps, cp and ea extracted)",
         lambda path: plot_pump(build, path)),
        ("phase_noise.png", "Phase noise at tt, an estimate from .noise (model)",
         lambda path: plot_phase_noise(build, path)),
        ("layout_cp.png", "The drawn pump (layout/cpcore.py)", None),
    ]
    if not args.no_plots:
        for name, _, plot in made:
            if plot is not None:
                plot(out / name)
    write(build, args.run, [(name, caption) for name, caption, _ in made], out)
    if out.resolve() == DOCS.resolve():
        results.main(["--run", args.run, "--build", args.build] + sum((["--verdict", v] for v in args.verdict), []))
    else:
        print("datasheet: README.md left alone (--out is not docs/)")
    print(f"datasheet: {out / 'datasheet.md'}" + " and its plots" * (not args.no_plots) + " written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
