"""PNG plots of bench records.

    python3 -m hogback.plots loop RECORD OUT.png [--n 28] [--title TEXT]

loop: the lock transient from benches/loop.sp's record: the mean `out` frequency of each
reference cycle (as hogback.measure counts it) and the control voltage, against time.
"""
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
    counts, freqs = measure.cycle_counts(ref_edges, out_edges)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hogback.plots")
    parser.add_argument("kind", choices=["loop"])
    parser.add_argument("record")
    parser.add_argument("out")
    parser.add_argument("--n", type=int, default=28)
    parser.add_argument("--fref", type=float, default=32e6)
    parser.add_argument("--title", default="hogback loop from rest, N = 28, schematic, tt")
    args = parser.parse_args(argv)
    try:
        plot_loop(args.record, args.out, args.n, args.fref, args.title)
    except measure.BadRecord as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    print(f"plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
