"""PNG plots of the lock transient and of a drawn cell."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hogback import measure  # noqa: E402


def plot_loop(record_path, out, n, fref, title):
    record = measure.read_record(record_path)
    t = record["time"]
    vdd = float(np.max(record["ref"]))
    ref_edges = measure.rising_edges(t, record["ref"], vdd / 2)
    out_edges = measure.rising_edges(t, record["out"], vdd / 2)
    counts, freqs = measure.cycle_counts(ref_edges, out_edges, n)
    t_lock = measure.lock_time(ref_edges, out_edges, n, fref)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(ref_edges[:-1] * 1e6, freqs / 1e6, ".-", ms=3, lw=0.8)
    top.axhline(n * fref / 1e6 * (1 + measure.TOL), color="0.6", lw=0.6)
    top.axhline(n * fref / 1e6 * (1 - measure.TOL), color="0.6", lw=0.6)
    top.set_ylabel("f(out), MHz per ref cycle")
    top.set_ylim(0, 1.4 * n * fref / 1e6)
    if t_lock is not None:
        for axis in (top, bottom):
            axis.axvline(t_lock * 1e6, color="tab:green", lw=0.8)
        top.text(t_lock * 1e6, 0.1 * n * fref / 1e6, f" lock {t_lock * 1e9:.0f} ns", color="tab:green")
    if "vc" in record:
        bottom.plot(t * 1e6, record["vc"], lw=0.8)
    bottom.set_ylabel("vc, V")
    bottom.set_xlabel("time, us")
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return t_lock


# sky130 layer colours
LAYERS = {(64, 20): "#c8c8ff", (65, 20): "#40a040", (65, 44): "#208020", (66, 20): "#d03030",
          (67, 20): "#a080c0", (68, 20): "#4070ff", (69, 20): "#ff60ff", (70, 20): "#40c0c0",
          (71, 20): "#c0a040", (89, 44): "#806020"}


def plot_layout(gds, out):
    import gdstk
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, axis = plt.subplots(figsize=(5, 5 * (y1 - y0) / (x1 - x0)))
    shapes = cell.get_polygons()
    for layer, colour in LAYERS.items():
        points = [p.points for p in shapes if (p.layer, p.datatype) == layer]
        axis.add_collection(PolyCollection(points, facecolor=colour, edgecolor="none", alpha=0.5))
    for label in cell.labels:
        axis.text(*label.origin, label.text, fontsize=5)
    axis.autoscale()
    axis.set_aspect("equal")
    axis.set_title(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, layout/cpcore.py", fontsize=8)
    axis.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hogback.plots")
    parser.add_argument("kind", choices=["loop", "layout"])
    parser.add_argument("record")
    parser.add_argument("out")
    parser.add_argument("--n", type=int, default=28)
    parser.add_argument("--fref", type=float, default=32e6)
    parser.add_argument("--title", default="hogback loop from rest, N = 28, schematic, tt")
    args = parser.parse_args(argv)
    if args.kind == "layout":
        plot_layout(args.record, args.out)
        print(f"plots: wrote {args.out}")
        return 0
    try:
        plot_loop(args.record, args.out, args.n, args.fref, args.title)
    except measure.BadRecord as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    print(f"plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
