"""Known-answer tests of hogback/measure.py."""
import gzip
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hogback import measure

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
TEND = 1e-9 + 64 / 32e6 + 0.5e-9


def run_measure(*args):
    """Run hogback.measure as a bench does and return its figures, output and exit status."""
    done = subprocess.run([sys.executable, "-m", "hogback.measure", *args, "--vdda", "1.8"],
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, done.stdout + done.stderr, done.returncode


def figures(case, *extra):
    """The loop measurement of one record at N = 4."""
    return run_measure("loop", "--file", str(case), "--n", "4", *extra)


def test_rising_edges_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)            # rising crossing each ns
    edges = measure.rising_edges(t, v, 0.9)
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-13)
    # twice the frequency
    assert len(measure.rising_edges(t, 0.9 + 0.9 * np.sin(2 * np.pi * 2e9 * t), 0.9)) == 19


@pytest.mark.parametrize("lead, expected", [(17e-12, 17e-12), (-23e-12, -23e-12), (15.6e-9, 15.6e-9), (15.7e-9, -15.55e-9)])
def test_phase_offsets_nearest_and_wrapped(lead, expected):
    ref = np.arange(10) * 31.25e-9
    fb = ref[2:8] + lead
    _, d = measure.phase_offsets(ref, fb, 31.25e-9)
    assert np.allclose(d, expected, atol=1e-15)


def test_fb_lagging_gives_positive_offset():
    values, text, status = figures(CASES / "fb_lags_17ps.txt.gz")
    assert status == 0, text
    assert values["locked"] == 1
    assert values["spo_ps"] == pytest.approx(17, abs=0.2)
    assert values["spo_core_ps"] == pytest.approx(22, abs=0.2)      # refi/fbi carry 5 ps more
    assert values["f_out_mhz"] == pytest.approx(128, rel=1e-4)
    assert values["power_mw"] == pytest.approx(0.54, rel=1e-3)


def test_fb_leading_gives_negative_offset():
    values, text, status = figures(CASES / "fb_leads_23ps.txt.gz")
    assert status == 0, text
    assert values["spo_ps"] == pytest.approx(-23, abs=0.2)


def test_twice_the_frequency_is_not_locked():
    values, text, status = figures(CASES / "double_freq.txt.gz")
    assert status == 0, text
    assert values["locked"] == 0
    assert values["lock_time_ns"] == measure.NOT_LOCKED_NS
    assert values["edges_last_cycle"] == 8
    assert values["spo_ps"] == measure.FAILED_PS


def test_n_minus_one_edges_breaks_lock():
    values, text, status = figures(CASES / "missing_out_edge.txt.gz")
    assert status == 0, text
    # cycle 60 one edge short
    assert values["lock_time_ns"] == pytest.approx(1 + 61 * 31.25, abs=0.01)


def test_lock_time_is_start_of_first_good_cycle():
    values, text, status = figures(CASES / "late_lock.txt.gz")
    assert status == 0, text
    assert values["lock_time_ns"] == pytest.approx(1 + 20 * 31.25, abs=0.01)


def test_edges_straddling_ref_do_not_unlock():
    # A window opening at the ref edge would count N + 1 and N - 1 edges in turn here, so the
    # window opens half a VCO period later.
    values, text, status = figures(CASES / "straddle_2ps.txt.gz")
    assert status == 0, text
    assert values["locked"] == 1
    assert values["lock_time_ns"] == pytest.approx(1, abs=0.01)
    assert values["edges_last_cycle"] == 4


@pytest.mark.parametrize("case, edges", [("ratio_n_minus_1", 3), ("ratio_n_plus_1", 5)])
def test_wrong_ratio_never_locks(case, edges):
    values, text, status = figures(CASES / f"{case}.txt.gz")
    assert status == 0, text
    assert values["locked"] == 0
    assert values["lock_time_ns"] == measure.NOT_LOCKED_NS
    assert values["edges_last_cycle"] == edges


def test_count_window_starts_half_a_vco_period_after_ref():
    ref = np.arange(4) * 31.25e-9
    out = np.concatenate([ref[:3] - 1e-12, ref[:3] + 15e-9])
    counts, _ = measure.cycle_counts(ref, np.sort(out), 4)
    # windows open 3.9 ns late
    assert list(counts) == [2, 2, 1]


def test_missing_fb_edge_keeps_pairing():
    values, text, status = figures(CASES / "missing_fb_edge.txt.gz")
    assert status == 0, text
    assert values["spo_ps"] == pytest.approx(11, abs=0.2)


def test_unsettled_record_gives_failing_figure():
    values, text, status = figures(CASES / "unsettled.txt.gz")
    assert status == 0, text
    assert values["spo_ps"] == measure.FAILED_PS
    assert "drifts" in text
    # the drift itself is still printed
    assert values["spo_drift_ps"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("case, drift", [("tail_rising", 0.5), ("tail_falling", 0.3)])
def test_drift_of_a_known_tail_in_both_directions(case, drift):
    values, text, status = figures(CASES / f"{case}.txt.gz")
    assert status == 0, text
    assert values["spo_drift_ps"] == pytest.approx(drift, rel=0.02)


def test_drift_of_a_settled_record_is_zero_and_unlocked_fails():
    values, text, status = figures(CASES / "fb_lags_17ps.txt.gz")
    assert status == 0 and values["spo_drift_ps"] < 0.01, text
    values, text, status = figures(CASES / "double_freq.txt.gz")
    assert status == 0 and values["spo_drift_ps"] == measure.FAILED_PS, text


def test_window_drift_takes_the_larger_of_end_to_end_and_slope():
    # ends equal, slope not
    window = np.array([0.0, 0.0, 0.0, 6.0, 6.0, 6.0, 6.0, 0.0])
    slope = np.polyfit(np.arange(8), window, 1)[0]
    assert slope > 0.3 and measure.window_drift(window) == pytest.approx(slope)
    # a step at the last cycle: end to end beats the slope
    window = np.array([0.0] * 7 + [7.0])
    assert measure.window_drift(window) == pytest.approx(1.0)
    assert measure.window_drift(-window) == pytest.approx(1.0)


def test_slow_tail_reports_the_final_offset():
    # window mean only 33 ps
    values, text, status = figures(CASES / "slow_tail.txt.gz")
    assert status == 0, text
    assert values["spo_ps"] == pytest.approx(37, abs=1.0)


def test_tail_fit_prefers_the_larger_of_mean_and_final():
    k = np.arange(32)
    final, rms = measure.tail_fit(-40e-12 + 20e-12 * np.exp(-k / 8))
    assert final == pytest.approx(-40e-12, abs=0.5e-12) and rms < 1e-14


def test_truncated_record_fails(tmp_path):
    lines = gzip.open(CASES / "fb_lags_17ps.txt.gz", "rt").read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    values, text, status = figures(cut, "--tstop", f"{TEND:.6e}")
    assert status == 2 and not values
    assert "truncated" in text and "spo_drift_ps" not in text


def test_complete_record_passes_the_length_check():
    values, text, status = figures(CASES / "fb_lags_17ps.txt.gz", "--tstop", f"{TEND:.6e}")
    assert status == 0, text


def test_garbled_record_fails(tmp_path):
    lines = gzip.open(CASES / "fb_lags_17ps.txt.gz", "rt").read().splitlines()
    lines[100] = lines[100][:20] + " x?q " + lines[100][25:]
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    values, text, status = figures(bad)
    assert status == 2 and not values
    assert "garbled" in text


def test_missing_vector_fails(tmp_path):
    lines = gzip.open(CASES / "fb_lags_17ps.txt.gz", "rt").read().splitlines()
    lines[0] = lines[0].replace("v(xdut.fb)", "v(xdut.other)")
    bad = tmp_path / "renamed.txt"
    bad.write_text("\n".join(lines) + "\n")
    values, text, status = figures(bad)
    assert status == 2 and "missing: fb" in text


def test_missing_and_empty_records_fail(tmp_path):
    values, text, status = figures(tmp_path / "nothing.txt")
    assert status == 2 and "no such record" in text
    (tmp_path / "empty.txt").write_text("")
    values, text, status = figures(tmp_path / "empty.txt")
    assert status == 2 and "empty" in text


def nsel(*files):
    """The nsel measurement of records given as RECORD:N."""
    return run_measure("nsel", *sum((["--file", f] for f in files), []))


def test_nsel_counts_each_record_against_its_own_n():
    values, text, status = nsel(f"{CASES / 'fb_lags_17ps.txt.gz'}:4", f"{CASES / 'missing_out_edge.txt.gz'}:4")
    assert status == 0, text
    assert values["nsel_miscounts"] == 1            # short cycle 60 counted
    values, text, status = nsel(f"{CASES / 'fb_leads_23ps.txt.gz'}:4")
    assert status == 0 and values["nsel_miscounts"] == 0, text
    assert values["f_n4_mhz"] == pytest.approx(128, rel=1e-4)
    assert values["nsel_ferr_ppm"] < 100


def test_nsel_wrong_ratio_is_counted_in_both_directions():
    # one count low, one high
    values, text, status = nsel(f"{CASES / 'fb_lags_17ps.txt.gz'}:5", f"{CASES / 'double_freq.txt.gz'}:4")
    assert status == 0, text
    assert values["nsel_miscounts"] == 16
    assert values["nsel_ferr_ppm"] == pytest.approx(1e6, rel=1e-3)     # twice the frequency: +100%


def test_nsel_needs_n_and_a_whole_record(tmp_path):
    values, text, status = nsel(str(CASES / "fb_lags_17ps.txt.gz"))
    assert status == 2 and "RECORD:N" in text
    lines = gzip.open(CASES / "fb_lags_17ps.txt.gz", "rt").read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:40]) + "\n")
    values, text, status = nsel(f"{cut}:4")
    assert status == 2 and not values
    # a record's own end time: the whole record passes, a later end fails
    values, text, status = nsel(f"{CASES / 'fb_lags_17ps.txt.gz'}:4:{TEND:.6e}")
    assert status == 0, text
    values, text, status = nsel(f"{CASES / 'fb_lags_17ps.txt.gz'}:4:{TEND * 1.5:.6e}")
    assert status == 2 and "truncated" in text
    values, text, status = nsel(f"{CASES / 'fb_lags_17ps.txt.gz'}:4:late")
    assert status == 2 and "RECORD:N" in text


# The 32 MHz reference spur from out's edges over the last 16 reference periods
FREF = 32e6
SPUR_END = 4e-6


def edge_train(n=28, dbc=None, sign=1.0, sine=False, harmonic=1, offset=0.0, end=SPUR_END):
    """Out's rising edges at n fref (1 + offset) up to end, with a planted time error at harmonic x fref."""
    f_out = n * FREF * (1 + offset)
    ideal = 0.3e-9 + np.arange(int((end - 0.3e-9) * f_out) + 1) / f_out
    if dbc is None:
        return ideal
    # sideband = pi f_out A of the carrier
    amplitude = sign * 10 ** (dbc / 20) / (np.pi * n * FREF)
    phase = 2 * np.pi * harmonic * FREF * ideal - (np.pi / 2 if sine else 0.0)
    return ideal + amplitude * np.cos(phase)


def spur(edges, n=28, since=0.0, end=SPUR_END):
    value, why = measure.reference_spur(edges, since, end, n, FREF)
    assert why is None, why
    return value


@pytest.mark.parametrize("dbc", [-50, -70])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("sine", [False, True])
def test_spur_of_a_planted_tone(dbc, sign, sine):
    assert spur(edge_train(dbc=dbc, sign=sign, sine=sine)) == pytest.approx(dbc, abs=0.5)


def test_spur_fit_gives_amplitude_and_out_frequency():
    edges = edge_train(dbc=-50)
    window = edges[edges > SPUR_END - 16 / FREF]
    amplitude, f_out, rms = measure.spur_fit(window, FREF)
    assert amplitude == pytest.approx(10 ** (-50 / 20) / (np.pi * 896e6), rel=0.01)
    assert f_out == pytest.approx(896e6, rel=1e-6)
    assert rms < 1e-15


def test_spur_scales_with_out_frequency():
    # the same time error at 448 MHz: half the phase deviation, 6 dB down
    edges = edge_train(dbc=-50)
    at_448 = edge_train(n=14, dbc=-50 - 20 * np.log10(2))
    assert spur(at_448, n=14) - spur(edges) == pytest.approx(-6.02, abs=0.1)


@pytest.mark.parametrize("edges", [edge_train(dbc=-50, harmonic=2), edge_train(dbc=-50, harmonic=3),
                                   edge_train(offset=200e-6), edge_train(offset=-1e-3)],
                         ids=["64MHz", "96MHz", "offset+200ppm", "offset-0.1%"])
def test_other_tones_and_frequency_offset_are_not_the_spur(edges):
    assert spur(edges) < -90


def test_residual_settling_does_not_leak_into_the_spur():
    # a 1 ps ring at 1 MHz and a 0.2 ps a cycle drift, each well above the CI's figures
    edges = edge_train()
    slow = 1e-12 * np.cos(2 * np.pi * 1e6 * edges + 0.3) + 0.2e-12 * FREF * edges
    assert spur(edges + slow) < -100
    assert spur(edge_train(dbc=-61.5) + slow) == pytest.approx(-61.5, abs=0.05)


def ngspice_like(edges, end, rise=40e-12, seed=1):
    """out sampled as ngspice writes it: irregular steps of 5 to 15 ps over the last 0.6 us.

    Each rising edge is a logistic squared (its 50% point off the inflection, so linear
    interpolation errs at second order), rise time about rise; the falling edge half a period on.
    """
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 15e-12, int(0.6e-6 / 5e-12))
    t = end - 0.6e-6 + np.concatenate([[0.0], np.cumsum(steps)])
    t = np.append(t[t < end], end)
    half = float(np.median(np.diff(edges))) / 2
    nearest = edges[np.clip(np.searchsorted(edges, t + half) - 1, 0, len(edges) - 1)]
    tau = rise / 2.2
    step = lambda x: (1 / (1 + np.exp(-np.clip(x / tau, -60, 60)))) ** 2
    return t, 1.8 * (step(t - nearest + tau * 0.88) - step(t - nearest - half + tau * 0.88))


def test_fine_edges_are_exact_on_a_cubic_and_linear_on_ramps():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(5e-12, 15e-12, 40))
    x = (t - 200e-12) / 100e-12
    v = 0.9 + 0.8 * x + 0.1 * x ** 2 - 0.05 * x ** 3             # rising through 0.9 at 200 ps
    assert measure.fine_rising_edges(t, v, 0.9) == pytest.approx([200e-12], abs=1e-18)
    # ramps between flats: the linear crossing stands
    t = np.array([0.0, 1.0, 1.04, 1.5, 1.54, 2.0, 2.04]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert np.allclose(measure.fine_rising_edges(t, v, 0.9), measure.rising_edges(t, v, 0.9), rtol=0, atol=1e-20)


@pytest.mark.parametrize("seed", range(1, 6))
def test_spur_floor_of_the_edges_on_irregular_steps(seed):
    # The floor over seeds 1 to 20, 40 ps edges, steps of 5 to 15 ps: -94 to -110 dBc from the
    # linear crossings (59 fs rms a crossing, at worst 7 fs of tone, 32 dB under the 0.3 ps the
    # review read at tt), -106 to -125 dBc from the cubic ones the measurement takes (2 fs).
    t, v = ngspice_like(edge_train(), SPUR_END, seed=seed)
    assert spur(measure.rising_edges(t, v, 0.9)) < -90
    assert spur(measure.fine_rising_edges(t, v, 0.9)) < -104
    t, v = ngspice_like(edge_train(dbc=-70, sine=True), SPUR_END, seed=seed)
    assert spur(measure.fine_rising_edges(t, v, 0.9)) == pytest.approx(-70, abs=0.15)
    t, v = ngspice_like(edge_train(dbc=-61.5, sign=-1.0), SPUR_END, seed=seed)
    assert spur(measure.fine_rising_edges(t, v, 0.9)) == pytest.approx(-61.5, abs=0.05)


def test_spur_window_needs_lock_and_its_edges():
    edges = edge_train(dbc=-50)
    # locked only 0.3 us before the end: the window would start before lock
    value, why = measure.reference_spur(edges, SPUR_END - 0.3e-6, SPUR_END, 28, FREF)
    assert value is None and "before" in why
    # a record of 0.4 us
    value, why = measure.reference_spur(edges[edges > SPUR_END - 0.4e-6], SPUR_END - 0.4e-6, SPUR_END, 28, FREF)
    assert value is None and "before" in why
    # two edges missing in the window
    value, why = measure.reference_spur(np.delete(edges, [-100, -200]), 0.0, SPUR_END, 28, FREF)
    assert value is None and "446 out edges" in why
    # one edge more or less at the window's ends is taken
    assert measure.reference_spur(edges[:-1], 0.0, SPUR_END, 28, FREF)[1] is None


@pytest.mark.parametrize("case, dbc", [("spur_50dbc_cos", -50), ("spur_70dbc_sin_neg", -70)])
def test_spur_of_a_planted_tone_in_a_record(case, dbc):
    values, text, status = run_measure("loop", "--file", str(CASES / f"{case}.txt.gz"), "--n", "28")
    assert status == 0, text
    assert values["locked"] == 1
    assert values["spur_dbc"] == pytest.approx(dbc, abs=0.5)


@pytest.mark.parametrize("case", ["spur_64mhz", "spur_offset"])
def test_no_spur_in_a_record_without_a_32mhz_tone(case):
    values, text, status = run_measure("loop", "--file", str(CASES / f"{case}.txt.gz"), "--n", "28")
    assert status == 0, text
    assert values["spur_dbc"] < -90


def test_spur_of_an_unlocked_record_fails():
    values, text, status = figures(CASES / "double_freq.txt.gz")
    assert status == 0, text
    assert values["spur_dbc"] == measure.FAILED_DBC
    assert "spur_dbc: the record does not end locked" in text


def test_truncated_spur_record_fails(tmp_path):
    lines = gzip.open(CASES / "spur_50dbc_cos.txt.gz", "rt").read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")
    tend = 1e-9 + 40 / FREF + 0.5e-9
    values, text, status = run_measure("loop", "--file", str(cut), "--n", "28", "--tstop", f"{tend:.6e}")
    assert status == 2 and not values
    assert "truncated" in text and "spur_dbc" not in text
    values, text, status = run_measure("loop", "--file", str(CASES / "spur_50dbc_cos.txt.gz"), "--n", "28", "--tstop", f"{tend:.6e}")
    assert status == 0 and values["spur_dbc"] == pytest.approx(-50, abs=0.5), text
