"""Writes the known-answer records of tests/test_measure.py into tests/cases/."""
import gzip
import io
from pathlib import Path

import numpy as np

FREF = 32e6
T = 1 / FREF
N = 4
VDD = 1.8
RAMP = 40e-12
CYCLES = 64
HERE = Path(__file__).resolve().parent / "cases"

# record name and contents
CASES = {
    "fb_lags_17ps": "locked from the start, fb 17 ps after ref at the pins and 22 ps at refi/fbi",
    "fb_leads_23ps": "locked from the start, fb 23 ps before ref",
    "double_freq": "out at 2N fref, never locked",
    "missing_out_edge": "locked but one out edge missing in cycle 60, so locked only from cycle 61",
    "late_lock": "out 1% fast until cycle 20, on frequency from the start of cycle 20",
    "missing_fb_edge": "locked, fb 11 ps late and one fb pulse missing in cycle 50, pairing must hold",
    "unsettled": "offset still moving 3 ps a cycle at the end, failing figure",
    "slow_tail": "final offset 37 ps approached from below with a 9.5-cycle tail",
    "straddle_2ps": "locked from the start, an out edge 2 ps before or after each ref edge in turn",
    "ratio_n_minus_1": "out at (N - 1) fref with an edge 2 ps from each ref edge, never locked",
    "ratio_n_plus_1": "out at (N + 1) fref with an edge 2 ps from each ref edge, never locked",
    "tail_rising": "offset rising to 20 ps on a 200-cycle tail, 0.5 ps a cycle at the last 16 cycles' centre",
    "tail_falling": "offset falling to 20 ps on a 200-cycle tail, 0.3 ps a cycle at the last 16 cycles' centre",
}

# the 32 MHz spur's records: N = 28 (896 MHz), 40 cycles, so the last 16 hold 448 out edges
SPUR_N = 28
SPUR_CYCLES = 40
SPUR_CASES = {
    "spur_50dbc_cos": ("N = 28, out's time error +A cos(2 pi fref t) at -50 dBc", {"dbc": -50}),
    "spur_70dbc_sin_neg": ("N = 28, out's time error -A sin(2 pi fref t) at -70 dBc", {"dbc": -70, "sign": -1.0, "sine": True}),
    "spur_64mhz": ("N = 28, a 64 MHz time error at -50 dBc and none at 32 MHz", {"dbc": -50, "harmonic": 2}),
    "spur_offset": ("N = 28, out 200 ppm fast, no time error", {"offset": 200e-6}),
}


def pulse_train(rises, width):
    """(t, v) points of full-swing pulses rising at the given times."""
    points = []
    for r in rises:
        points += [(r - RAMP / 2, 0.0), (r + RAMP / 2, VDD), (r + width - RAMP / 2, VDD), (r + width + RAMP / 2, 0.0)]
    return points


def sample(points, grid):
    t, v = zip(*sorted(points))
    return np.interp(grid, t, v, left=0.0, right=v[-1] if len(v) else 0.0)


def make(name):
    t0 = 1e-9
    ref = t0 + T * np.arange(CYCLES + 1)
    offsets = np.zeros(CYCLES + 1)
    out_period = np.full(CYCLES + 1, T / N)
    drop_out = drop_fb = None
    if name == "fb_lags_17ps":
        offsets[:] = 17e-12
    elif name == "fb_leads_23ps":
        offsets[:] = -23e-12
    elif name == "double_freq":
        out_period[:] = T / (2 * N)
    elif name == "missing_out_edge":
        drop_out = 60
    elif name == "late_lock":
        out_period[:20] = T / N / 1.01
    elif name == "missing_fb_edge":
        offsets[:] = 11e-12
        drop_fb = 50
    elif name == "unsettled":
        offsets[:] = 3e-12 * np.arange(CYCLES + 1) - 100e-12
    elif name == "slow_tail":
        k = np.arange(CYCLES + 1) - (CYCLES - 32)
        offsets[:] = 37e-12 - 17e-12 * np.exp(-k / 9.5)
    elif name in ("tail_rising", "tail_falling"):
        # drift A / tau at cycle 55.5, the centre of the last 16 fb edges (cycles 48 to 63)
        k = np.arange(CYCLES + 1) - 55.5
        sign, drift = (-1.0, 0.5e-12) if name == "tail_rising" else (1.0, 0.3e-12)
        offsets[:] = 20e-12 + sign * drift * 200 * np.exp(-k / 200)
    # lag of first out edge
    lag = np.full(CYCLES + 1, 0.1e-9)
    if name == "straddle_2ps":
        lag[:] = np.where(np.arange(CYCLES + 1) % 2, -2e-12, 2e-12)
    elif name == "ratio_n_minus_1":
        out_period[:] = T / (N - 1)
        lag[:] = np.where(np.arange(CYCLES + 1) % 2, -2e-12, 2e-12)
    elif name == "ratio_n_plus_1":
        out_period[:] = T / (N + 1)
        lag[:] = np.where(np.arange(CYCLES + 1) % 2, -2e-12, 2e-12)
    fb = ref + offsets
    # out edges, N a cycle
    out = []
    for c in range(CYCLES):
        count = int(round(T / out_period[c]))
        out += [ref[c] + lag[c] + j * out_period[c] for j in range(count) if not (c == drop_out and j == 2)]
    fb_rises = [f for c, f in enumerate(fb[:-1]) if c != drop_fb]
    refi_fall = ref + 50e-12
    fbi_fall = fb + 50e-12 + (5e-12 if name == "fb_lags_17ps" else 0.0)
    tend = ref[-1] + 0.5e-9
    signals = {
        "out": pulse_train(out, T / N / 2 - 0.05e-9 if name != "double_freq" else T / N / 4 - 0.05e-9),
        "ref": pulse_train(ref[:-1], T / 2),
        "fb": pulse_train(fb_rises, 3e-9),
    }
    # core inputs, inverted
    signals["refi"] = [(p, VDD - v) for p, v in pulse_train(refi_fall[:-1], T / 2)]
    signals["fbi"] = [(p, VDD - v) for p, v in pulse_train(fbi_fall[:-1], 3e-9)]
    write(name, signals, tend)
    return tend


def spur_edges(name, start, tend):
    """Out's rising edges at SPUR_N fref from start to tend, with the time error the case names."""
    tone = SPUR_CASES[name][1]
    f_out = SPUR_N * FREF * (1 + tone.get("offset", 0.0))
    ideal = start + np.arange(int((tend - start) * f_out) + 1) / f_out
    # sideband = pi f_out A of the carrier
    amplitude = tone.get("sign", 1.0) * 10 ** (tone["dbc"] / 20) / (np.pi * SPUR_N * FREF) if "dbc" in tone else 0.0
    phase = 2 * np.pi * tone.get("harmonic", 1) * FREF * (ideal - start) - (np.pi / 2 if tone.get("sine") else 0.0)
    return ideal + amplitude * np.cos(phase)


def make_spur(name):
    """A record locked at SPUR_N from the start, fb on ref, out with a planted time error."""
    t0 = 1e-9
    ref = t0 + T * np.arange(SPUR_CYCLES + 1)
    tend = ref[-1] + 0.5e-9
    out = spur_edges(name, ref[0] + 0.1e-9, tend)
    signals = {
        "out": pulse_train(out, T / SPUR_N / 2 - 0.05e-9),
        "ref": pulse_train(ref[:-1], T / 2),
        "fb": pulse_train(ref[:-1], 3e-9),
        "refi": [(p, VDD - v) for p, v in pulse_train(ref[:-1] + 50e-12, T / 2)],
        "fbi": [(p, VDD - v) for p, v in pulse_train(ref[:-1] + 50e-12, 3e-9)],
    }
    write(name, signals, tend)
    return tend


def write(name, signals, tend):
    """Sample the signals' corner points and write the record as ngspice's wrdata does, gzipped."""
    grid = np.unique(np.concatenate([[0.0, tend]] + [np.array([p for p, _ in pts]) for pts in signals.values()]))
    grid = np.unique(np.round(grid[(grid >= 0) & (grid <= tend)], 15))
    columns = [sample(signals[key], grid) for key in ("out", "ref", "fb", "refi", "fbi")]
    columns += [np.full_like(grid, -100e-6), np.full_like(grid, -200e-6)]   # 0.18 + 0.36 = 0.54 mW
    names = ["time", "v(out)", "v(xdut.ref)", "v(xdut.fb)", "v(xdut.refi)", "v(xdut.fbi)", "i(vdda)", "i(vddd)"]
    HERE.mkdir(exist_ok=True)
    # mtime 0 for repeatable files
    with gzip.GzipFile(HERE / f"{name}.txt.gz", "wb", compresslevel=9, mtime=0) as raw:
        handle = io.TextIOWrapper(raw)
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([grid] + columns), fmt="%.10e")
        handle.flush()


if __name__ == "__main__":
    for case in CASES:
        make(case)
    for case in SPUR_CASES:
        make_spur(case)
    described = {**CASES, **{name: what for name, (what, _) in SPUR_CASES.items()}}
    (HERE / "README").write_text("Written by tests/make_cases.py for tests/test_measure.py. Do not edit.\n"
                                 + "".join(f"{name}.txt.gz: {what}\n" for name, what in described.items()))
    print(f"wrote {len(described)} cases to {HERE}")
