"""Figures of the loop and nsel benches from their transient records."""
import argparse
import gzip
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["out", "ref", "fb", "refi", "fbi", "i_vdda", "i_vddd"]
SETTLE_CYCLES = 16      # offset and final frequency window
FIT_CYCLES = 32         # tail fit window
MAX_DRIFT_PS = 1.0      # per cycle, settled window
FIT_RMS_PS = 2.0        # a poorer fit than this is no measurement
TOL = 1e-3              # +-0.1% of N fref
NOT_LOCKED_NS = 99999.0
FAILED_PS = 9999.0
SPUR_CYCLES = 16        # the spur's window: the record's last 16 reference periods, 0.5 us
FAILED_DBC = 9999.0


class BadRecord(Exception):
    """The record cannot be measured."""


def read_record(path, tstop=None):
    """Read a wrdata table with a header line of vector names. Returns {name: array}."""
    path = Path(path)
    if not path.exists():
        raise BadRecord(f"{path}: no such record")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        header = handle.readline().split()
        if not header:
            raise BadRecord(f"{path}: empty record")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BadRecord(f"{path}: garbled line in the record ({error})") from None
    names = [_vector_name(word) for word in header]
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BadRecord(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns against a header of {len(names)}")
    record = {name: data[:, k] for k, name in enumerate(names)}
    if "time" not in record:
        raise BadRecord(f"{path}: no time column")
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise BadRecord(f"{path}: vectors missing: {', '.join(missing)}")
    t = record["time"]
    if not np.all(np.isfinite(data)):
        raise BadRecord(f"{path}: non-finite values in the record")
    if np.any(np.diff(t) <= 0):
        raise BadRecord(f"{path}: time does not increase")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise BadRecord(f"{path}: truncated: ends at {t[-1] * 1e9:.3f} ns, before {tstop * 1e9:.3f} ns")
    return record


def _vector_name(word):
    """v(out) -> out, v(xdut.fb) -> fb, i(vdda) -> i_vdda, time -> time."""
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        return word[2:-1].split(".")[-1]
    if word.startswith("i(") and word.endswith(")"):
        return "i_" + word[2:-1].split(".")[-1]
    if word.endswith("#branch"):
        return "i_" + word[: -len("#branch")]
    return word


def rising_edges(t, v, level):
    """Times at which v crosses level going up, by linear interpolation between samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def fine_rising_edges(t, v, level):
    """rising_edges, each crossing moved onto the cubic through the two samples either side.

    Only where all four samples rise, that is where they lie on one edge; elsewhere (a flat next
    to a ramp, a record's end) the linear crossing stands. On a 40 ps edge sampled at irregular
    steps of 5 to 15 ps the cubic cuts the crossings' error by 12 dB or more (the spur's floor,
    tests/test_measure.py). On the loop bench's records (90 to 160 ps edges, 15 ps steps) the
    spur from the two differs by 0.003 to 0.10 dB.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    step = t[k + 1] - t[k]
    s = -v[k] / (v[k + 1] - v[k])                           # linear, as a fraction of the step
    inner = np.nonzero((k >= 1) & (k + 2 < len(t)))[0]
    four = k[inner, None] + np.arange(-1, 3)
    x = (t[four] - t[k[inner], None]) / step[inner, None]
    on_edge = np.all(np.diff(v[four], axis=1) > 0, axis=1)
    inner, x, y = inner[on_edge], x[on_edge], v[four][on_edge]
    c = np.linalg.solve(x[:, :, None] ** np.arange(4), y[:, :, None])[:, :, 0]
    r = s[inner]
    for _ in range(4):                                      # Newton from the linear crossing
        p = c[:, 0] + r * (c[:, 1] + r * (c[:, 2] + r * c[:, 3]))
        slope = c[:, 1] + r * (2 * c[:, 2] + 3 * r * c[:, 3])
        r = np.clip(r - p / np.where(slope > 0, slope, np.inf), 0.0, 1.0)
    s[inner] = r
    return t[k] + s * step


def cycle_counts(ref_edges, out_edges, n):
    """Out edges in [ref_k + T/(2n), ref_k+1 + T/(2n)) and their mean frequency, per reference cycle."""
    counts, freqs = [], []
    shift = float(np.median(np.diff(ref_edges))) / (2 * n) if len(ref_edges) > 1 else 0.0
    for start, end in zip(ref_edges[:-1] + shift, ref_edges[1:] + shift):
        inside = out_edges[(out_edges >= start) & (out_edges < end)]
        counts.append(len(inside))
        freqs.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else 0.0)
    return np.array(counts, int), np.array(freqs)


def lock_time(ref_edges, out_edges, n, fref):
    """Start of the first cycle from which every cycle has n out edges at n fref +-0.1%, or None."""
    counts, freqs = cycle_counts(ref_edges, out_edges, n)
    good = (counts == n) & (np.abs(freqs / (n * fref) - 1) <= TOL)
    if len(good) == 0 or not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    return ref_edges[first]


def phase_offsets(ref_edges, fb_edges, period):
    """(fb edge times, t(fb) - t(nearest ref) wrapped to +-T/2)."""
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise BadRecord("no ref or fb edges to pair")
    k = np.searchsorted(ref_edges, fb_edges)
    lo = ref_edges[np.clip(k - 1, 0, len(ref_edges) - 1)]
    hi = ref_edges[np.clip(k, 0, len(ref_edges) - 1)]
    nearest = np.where(np.abs(fb_edges - lo) <= np.abs(fb_edges - hi), lo, hi)
    d = fb_edges - nearest
    d = (d + period / 2) % period - period / 2
    return fb_edges, d


def tail_fit(offsets):
    """(a, rms of the residual) of offsets[k] = a + b exp(-k / tau), searched over tau."""
    y = np.asarray(offsets, float)
    k = np.arange(len(y), dtype=float)
    best = (float(np.mean(y)), float(np.sqrt(np.mean((y - np.mean(y)) ** 2))))
    for tau in np.geomspace(1.0, 4.0 * len(y), 120):
        basis = np.column_stack([np.ones_like(k), np.exp(-k / tau)])
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ coef - y) ** 2)))
        if rms < best[1] - 1e-18:
            best = (float(coef[0]), rms)
    return best


def window_drift(window):
    """Drift a cycle of an offset window: the larger of end to end and the fitted slope."""
    window = np.asarray(window, float)
    end_to_end = abs(window[-1] - window[0]) / (len(window) - 1)
    slope = abs(np.polyfit(np.arange(len(window)), window, 1)[0])
    return float(max(end_to_end, slope))


def static_offset(ref_edges, fb_edges, period):
    """(offset in seconds, drift in seconds a cycle, None) over the settled window, or with a reason."""
    _, d = phase_offsets(ref_edges, fb_edges, period)
    if len(d) < FIT_CYCLES:
        return None, None, f"only {len(d)} fb edges, {FIT_CYCLES} needed"
    window = d[-SETTLE_CYCLES:]
    drift = window_drift(window)
    mean = float(np.mean(window))
    final, rms = tail_fit(d[-FIT_CYCLES:])
    if drift > MAX_DRIFT_PS * 1e-12:
        return None, drift, f"offset drifts {drift * 1e12:.2f} ps a cycle over the last {SETTLE_CYCLES} cycles"
    if rms > FIT_RMS_PS * 1e-12:
        return None, drift, f"the tail fit is poor (rms {rms * 1e12:.2f} ps)"
    return (final if abs(final) > abs(mean) else mean), drift, None


def spur_fit(edges, fref):
    """(amplitude of the time error at fref in s, out frequency, rms of the residual) of edge times.

    Least squares of t_k = cubic in k + c cos(w t_k) + d sin(w t_k) + e cos(2 w t_k) + f sin(2 w t_k),
    w = 2 pi fref. Over whole reference periods the tones are orthogonal to one another; the cubic
    takes the loop's residual settling (a 1 ps ring at 1 MHz leaks -93 dBc into the tone with a
    quadratic, -120 dBc with the cubic), and the 2 fref pair keeps 64 MHz out of the tone when an
    edge more or less falls in the window.
    """
    edges = np.asarray(edges, float)
    centre = (len(edges) - 1) / 2
    x = (np.arange(len(edges)) - centre) / centre           # k scaled to -1..1 for conditioning
    phase = 2 * np.pi * fref * edges
    basis = np.column_stack([x ** p for p in range(4)] + [np.cos(phase), np.sin(phase), np.cos(2 * phase), np.sin(2 * phase)])
    y = edges - edges[0]
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ coef - y) ** 2)))
    period = coef[1] / centre                               # b, the slope at the window's centre
    return float(np.hypot(coef[4], coef[5])), 1.0 / period, rms


def reference_spur(out_edges, since, t_end, n, fref):
    """(32 MHz spur in dBc, None) from out's edges over the record's last 16 periods, or (None, reason).

    A time error A cos(w t) is a phase modulation of the carrier by beta = 2 pi f_out A; each
    sideband is beta / 2 of the carrier (beta << 1), so the spur is 20 log10(pi f_out A).
    since: the earliest time the window may start (the lock time, or the record's start).
    """
    start = t_end - SPUR_CYCLES / fref
    if start < since:
        return None, f"the last {SPUR_CYCLES} reference periods start at {start * 1e9:.1f} ns, before {since * 1e9:.1f} ns"
    edges = np.asarray(out_edges, float)
    edges = edges[(edges > start) & (edges <= t_end)]
    expected = SPUR_CYCLES * n
    if abs(len(edges) - expected) > 1:
        return None, f"{len(edges)} out edges in the last {SPUR_CYCLES} reference periods, {expected} expected"
    amplitude, f_out, rms = spur_fit(edges, fref)
    if rms > FIT_RMS_PS * 1e-12:
        return None, f"the edge fit is poor (rms {rms * 1e12:.2f} ps)"
    return 20 * math.log10(max(math.pi * f_out * amplitude, 1e-12)), None


def measure_loop(record, n, fref, vdda, vddd):
    """All the loop bench's figures from one record. Returns a list of (name, value) and notes."""
    t = record["time"]
    level = vddd / 2
    ref_edges = rising_edges(t, record["ref"], level)
    fb_edges = rising_edges(t, record["fb"], level)
    out_edges = rising_edges(t, record["out"], vdda / 2)
    if len(ref_edges) < FIT_CYCLES + 2:
        raise BadRecord(f"only {len(ref_edges)} reference edges")
    period = 1.0 / fref
    figures, notes = [], []
    t_lock = lock_time(ref_edges, out_edges, n, fref)
    figures.append(("locked", 1 if t_lock is not None else 0))
    figures.append(("lock_time_ns", t_lock * 1e9 if t_lock is not None else NOT_LOCKED_NS))
    counts, freqs = cycle_counts(ref_edges[-SETTLE_CYCLES - 1:], out_edges, n)
    figures.append(("f_out_mhz", float(np.mean(freqs)) / 1e6))
    figures.append(("edges_last_cycle", int(counts[-1])))
    for name, (a, b) in (("spo_ps", ("ref", "fb")), ("spo_core_ps", ("refi", "fbi"))):
        if t_lock is None:
            figures.append((name, FAILED_PS))
            notes.append(f"{name}: the record does not end locked")
            if name == "spo_ps":
                figures.append(("spo_drift_ps", FAILED_PS))
            continue
        # refi and fbi are inverted, so their falling edges are the active ones
        if a == "refi":
            ea, eb = rising_edges(t, vddd - record[a], level), rising_edges(t, vddd - record[b], level)
        else:
            ea, eb = ref_edges, fb_edges
        offset, drift, why = static_offset(ea, eb[eb > t_lock], period)
        figures.append((name, offset * 1e12 if offset is not None else FAILED_PS))
        # the settled window's drift at the pins, whatever the offset's verdict
        if name == "spo_ps":
            figures.append(("spo_drift_ps", drift * 1e12 if drift is not None else FAILED_PS))
        if why:
            notes.append(f"{name}: {why}")
    if t_lock is None:
        spur, why = None, "the record does not end locked"
    else:
        spur, why = reference_spur(fine_rising_edges(t, record["out"], vdda / 2), t_lock, t[-1], n, fref)
    figures.append(("spur_dbc", spur if spur is not None else FAILED_DBC))
    if why:
        notes.append(f"spur_dbc: {why}")
    last = t >= t[-1] - 1e-6
    power = vdda * np.abs(np.trapezoid(record["i_vdda"][last], t[last])) + vddd * np.abs(np.trapezoid(record["i_vddd"][last], t[last]))
    figures.append(("power_mw", power / (t[last][-1] - t[last][0]) * 1e3))
    return figures, notes


NSEL_CYCLES = 8


def measure_nsel(records, fref, vdda, vddd):
    """Edge counts and frequency error over the last cycles of one record for each N."""
    figures, miscounts, worst = [], 0, 0.0
    for n, record in records:
        t = record["time"]
        ref_edges = rising_edges(t, record["ref"], vddd / 2)
        out_edges = rising_edges(t, record["out"], vdda / 2)
        if len(ref_edges) < NSEL_CYCLES + 1:
            raise BadRecord(f"N = {n}: only {len(ref_edges)} reference edges")
        counts, _ = cycle_counts(ref_edges[-NSEL_CYCLES - 1:], out_edges, n)
        window = out_edges[(out_edges >= ref_edges[-NSEL_CYCLES - 1]) & (out_edges < ref_edges[-1])]
        f = (len(window) - 1) / (window[-1] - window[0]) if len(window) >= 2 else 0.0
        miscounts += int(np.sum(counts != n))
        worst = max(worst, abs(f / (n * fref) - 1))
        figures.append((f"f_n{n}_mhz", f / 1e6))
    return [("nsel_miscounts", miscounts), ("nsel_ferr_ppm", worst * 1e6)] + figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hogback.measure")
    parser.add_argument("bench", choices=["loop", "nsel"])
    parser.add_argument("--file", action="append", default=None,
                        help="loop: the record (default loop.txt); nsel: RECORD:N[:TSTOP], once for each N")
    parser.add_argument("--n", type=int, default=28)
    parser.add_argument("--fref", type=float, default=32e6)
    parser.add_argument("--tstop", type=float, default=None)
    parser.add_argument("--vdda", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--vddd", type=float, default=None, help="default: $SIGNOFF_VDDD, else vdda")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = args.file or (["loop.txt"] if args.bench == "loop" else ["nsel27.txt:27", "nsel29.txt:29"])
    try:
        vdda = args.vdda if args.vdda is not None else float(os.environ["SIGNOFF_VDD"])
        vddd = args.vddd if args.vddd is not None else float(os.environ.get("SIGNOFF_VDDD", vdda))
    except (KeyError, ValueError):
        print("measure: no supply voltage (give --vdda or set SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        if args.bench == "loop":
            figures, notes = measure_loop(read_record(_path(folder, files[0]), args.tstop), args.n, args.fref, vdda, vddd)
        else:
            records = []
            for item in files:
                # RECORD:N, or RECORD:N:TSTOP for a record of its own length
                parts = item.split(":")
                tstop = args.tstop
                if len(parts) == 3:
                    try:
                        tstop = float(parts.pop())
                    except ValueError:
                        raise BadRecord(f"--file {item}: give RECORD:N or RECORD:N:TSTOP") from None
                if len(parts) != 2 or not parts[0] or not parts[1].isdigit():
                    raise BadRecord(f"--file {item}: give RECORD:N or RECORD:N:TSTOP")
                records.append((int(parts[1]), read_record(_path(folder, parts[0]), tstop)))
            figures, notes = measure_nsel(records, args.fref, vdda, vddd), []
    except BadRecord as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for note in notes:
        print(f"note: {note}")
    return 0


def _path(folder, name):
    return Path(name) if Path(name).is_absolute() else folder / name


if __name__ == "__main__":
    sys.exit(main())
