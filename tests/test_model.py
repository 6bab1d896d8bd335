"""Known-answer tests of hogback/model.py."""
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from hogback import measure, model

ICP = 50e-6
KVCO = 1e9
N = 28


def second_order(r=8.7e3, c1=40e-12):
    """Filter with C2 negligible: L(s) = K (1 + s tau) / s^2, K = Icp KVCO / (N C1), tau = R C1."""
    return model.Filter(r, c1, c1 * 1e-9), ICP * KVCO / (N * c1), r * c1


def test_phase_margin_of_second_order_loop():
    lf, k, tau = second_order()
    wc = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    pm, fc = model.phase_margin(ICP, KVCO, N, lf)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(wc * tau)), abs=1e-3)
    # sampling costs wc T / 2
    sampled, fc_sampled = model.phase_margin(ICP, KVCO, N, lf, 32e6)
    assert fc_sampled == pytest.approx(fc, rel=1e-6)
    assert sampled == pytest.approx(pm - math.degrees(wc / (2 * 32e6)), abs=1e-3)
    # resistor a decade low
    assert model.phase_margin(ICP, KVCO, N, model.Filter(870, 40e-12, 1.6e-12), 32e6)[0] < 20


def test_closed_loop_step_of_second_order_loop():
    lf, k, tau = second_order(r=5e3)
    wn, zeta = math.sqrt(k), k * tau / (2 * math.sqrt(k))
    t = np.linspace(0, 3e-6, 7)[1:]
    f = np.geomspace(1e2, 1e10, 40001)
    w = 2 * np.pi * f
    gain = model.open_loop(f, ICP, KVCO, N, lf)
    closed = gain / (1 + gain)
    # step response from H(jw) / jw
    step = 0.5 + np.array([np.trapezoid((closed / (1j * w) * np.exp(1j * w * x)).real, w) / np.pi for x in t])
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    exact = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert np.allclose(step, exact, atol=2e-3)


def test_filter_step_against_the_ode():
    lf = model.Filter(8.7e3, 40.8e-12, 1.65e-12)
    current, h = 50e-6, 200e-9

    def rates(_, x):
        vc, vz = x
        through = (vc - vz) / lf.r
        return [(current - through) / lf.c2, through / lf.c1]

    exact = solve_ivp(rates, (0, h), [0.3, 0.2], method="Radau", rtol=1e-10, atol=1e-13, t_eval=[1e-9, 20e-9, h])
    vc, vz = lf.step(0.3, 0.2, current, np.array([1e-9, 20e-9, h]))
    assert np.allclose(vc, exact.y[0], atol=1e-7)
    assert np.allclose(vz, exact.y[1], atol=1e-7)
    # late slope is I / Ct
    late = lf.step(0.0, 0.0, current, np.array([1e-6, 2e-6]))[0]
    assert (late[1] - late[0]) / 1e-6 == pytest.approx(current / (lf.c1 + lf.c2), rel=1e-9)


def test_table_outside_its_range_fails():
    table = model.Table([0.0, 0.5, 1.0], [0.0, 1.0, 1.5], "f(vc)")
    assert float(table(0.25)) == pytest.approx(0.5, abs=0.1)
    for x in (-0.01, 1.01, float("nan")):
        with pytest.raises(model.TableRange):
            table(x)
    with pytest.raises(model.TableRange):
        table.slope(np.array([0.5, 1.2]))


def flat(value):
    return model.Table([0.0, 1.8], [value, value], "flat")


def pump_with(mismatch):
    """I_up = 50 uA (1 + mismatch), I_dn = 50 uA, so both on gives 50 uA x mismatch net."""
    return model.Pump(flat(ICP * (1 + mismatch)), flat(ICP), flat(ICP * mismatch))


@pytest.mark.parametrize("mismatch", [0.02, -0.03])
def test_current_mismatch_gives_offset_of_opposite_sign(mismatch):
    pfd = model.Detector(0.0, 300e-12, 300e-12)
    offset = model.lock_offset(pump_with(mismatch), pfd, 0.9)
    # With UP > DN the reset pulse leaves charge that DN alone must remove, so fb leads.
    expected = -mismatch * 300e-12 if mismatch > 0 else -mismatch * 300e-12 / (1 + mismatch)
    assert offset == pytest.approx(expected, rel=1e-6)
    assert math.copysign(1, offset) == -math.copysign(1, mismatch)


def test_reset_charge_moves_offset():
    # fb lags 1 fC / Icp
    pfd = model.Detector(0.0, 300e-12, 300e-12, charge=-1e-15)
    assert model.lock_offset(pump_with(0.0), pfd, 0.9) == pytest.approx(1e-15 / ICP, rel=1e-6)


def linear_loop(mismatch=0.0):
    vco = model.Table([0.0, 1.8], [0.0, 1.8 * KVCO], "f(vc)")
    return model.Loop(pump_with(mismatch), model.Detector(0.0, 300e-12, 300e-12), model.Filter(8.7e3, 40.8e-12, 1.65e-12), vco)


def test_loop_from_rest_locks_with_the_charge_balance_offset():
    loop = linear_loop(0.02)
    ref, out, fb = model.simulate(loop, 3e-6, vc=0.85, vz=0.85)
    assert measure.lock_time(ref, out, N, 32e6) is not None
    _, d = measure.phase_offsets(ref, fb, 1 / 32e6)
    assert np.mean(d[-16:]) == pytest.approx(model.lock_offset(loop.pump, loop.pfd, 0.896), abs=0.5e-12)


def test_vc_leaving_the_tables_fails():
    loop = linear_loop()
    loop.vco = model.Table([0.0, 0.5], [0.0, 0.5 * KVCO], "f(vc)")     # never reaches 896 MHz
    with pytest.raises(model.TableRange):
        model.simulate(loop, 2e-6)


def test_spur_of_a_known_pulse_train():
    # 1 uA for 1 ns each 31.25 ns period: first harmonic (1/T) integral = fref * (1 - e^(-j w t1)) / (j w)
    fref, width = 32e6, 1e-9
    t = np.linspace(0, 1 / fref, 200001)
    current = np.where(t < width, 1e-6, 0.0)
    first = model.fourier(t, current, 0.0, fref)
    omega = 2 * np.pi * fref
    exact = fref * 1e-6 * (1 - np.exp(-1j * omega * width)) / (1j * omega)
    assert abs(first - exact) < 1e-3 * abs(exact)
    lf = model.Filter(7e3, 36e-12, 1.1e-12)
    spur, ripple = model.reference_spur(first, lf, 1e9, fref)
    assert ripple == pytest.approx(2 * abs(exact) * abs(lf.impedance(1j * omega)), rel=1e-3)
    assert spur == pytest.approx(20 * math.log10(1e9 * ripple / (2 * fref)), abs=1e-9)
    # twice the current is 6 dB more
    assert model.reference_spur(2 * first, lf, 1e9, fref)[0] == pytest.approx(spur + 20 * math.log10(2), abs=1e-9)


def test_charge_curve_inside_and_past_the_sweep():
    curve = model.ChargeCurve([-2e-9, -1e-9, 0.0, 1e-9, 2e-9], [2e-15, 1e-15, -0.5e-15, -1e-15, -3e-15])
    assert curve(0.5e-9) == pytest.approx(-0.75e-15, rel=1e-9)
    assert curve(-0.5e-9) == pytest.approx(0.25e-15, rel=1e-9)
    # past the ends, no more than the longest swept pulse
    assert curve(4e-9) == pytest.approx(-3e-15, rel=1e-9)
    assert curve(-3e-9) == pytest.approx(2e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model.ChargeCurve([0.0, 1e-9, 0.5e-9, 2e-9], [0, 0, 0, 0])


def test_charge_curve_sets_the_offset():
    # a curve that adds a constant 1 fC acts as the reset charge does
    pfd = model.Detector(0.0, 300e-12, 300e-12, curve=model.ChargeCurve([-1e-9, 0, 1e-9, 2e-9], [-1e-15] * 4))
    assert model.lock_offset(pump_with(0.0), pfd, 0.9) == pytest.approx(1e-15 / ICP, rel=1e-6)


def test_servo_lag_scales_up_only():
    lag = model.Table([0.0, 0.2, 0.4, 1.8], [0.0, 0.5, 1.0, 1.0], "lag")
    pump = model.Pump(flat(ICP), flat(ICP), flat(0.0), lag)
    assert pump.current(True, False, 0.9, 0.2) == pytest.approx(ICP / 2)
    assert pump.current(True, True, 0.9, 0.0) == pytest.approx(-ICP)
    assert pump.current(False, True, 0.9, 0.0) == pytest.approx(-ICP)
    # without vf the servo is balanced
    assert pump.current(True, False, 0.9) == pytest.approx(ICP)


def test_low_pass_fit():
    f = np.geomspace(1e4, 1e8, 41)
    response = 1 / (1 + 2j * np.pi * f * 0.37e-6)
    data = np.column_stack([f, response.real, response.imag])
    assert model.fit_low_pass(data) == pytest.approx(0.37e-6, rel=1e-6)
    with pytest.raises(model.SimulationFailed):
        model.fit_low_pass(np.column_stack([f, np.ones_like(f) * 0.5, np.zeros_like(f)]))


def test_cycle_record_reads_offset_and_charge(tmp_path):
    # ref edges at 12.1 ns + k T; fb 200 ps late; 2 uA for 1 ns after each fb edge
    period, t = 1 / 32e6, np.arange(0, 124e-9, 5e-12)
    ref = 1.8 * (((t - 12.1e-9) % period) < period / 2) * (t >= 12.1e-9)
    fb_time = (t - 12.3e-9) % period
    fb = 1.8 * (fb_time < 1e-9) * (t >= 12.3e-9)
    current = 2e-6 * (fb_time < 1e-9) * (t >= 12.3e-9)
    path = tmp_path / "charge_0.txt"
    np.savetxt(path, np.column_stack([t, ref, fb, current]), header="time v(ref) v(fb) i(vsense)", comments="")
    offset, charge, _ = model.cycle_record(path, 1.8)
    assert offset == pytest.approx(200e-12, abs=6e-12)
    assert charge == pytest.approx(2e-15, rel=0.02)
    np.savetxt(path, np.column_stack([t, ref, fb, current])[: len(t) // 2], header="time v(ref) v(fb) i(vsense)", comments="")
    with pytest.raises(model.SimulationFailed):
        model.cycle_record(path, 1.8)


def test_first_fb_edge_from_the_deck():
    loop = linear_loop()
    loop.first_fb = 25e-9
    _, _, fb = model.simulate(loop, 200e-9)
    assert fb[0] == pytest.approx(25e-9, abs=1e-15)
    assert np.all(np.diff(fb) > 0)


def test_servo_share_between_levels():
    # 10 fC less at vf = 0.3 V, 4 fC less at 0.6 V, nothing from the lock voltage up
    flat_curve = lambda value: model.ChargeCurve([0.0, 4e-9, 12e-9], [value] * 3)
    pfd = model.Detector(0.0, 300e-12, 300e-12, curve=flat_curve(0.0),
                         levels={0.3: flat_curve(-10e-15), 0.6: flat_curve(-4e-15)}, v_lock=0.9)
    assert pfd.extra(1e-9, 0.45) == pytest.approx(-7e-15, rel=1e-9)
    assert pfd.extra(1e-9, 0.75) == pytest.approx(-2e-15, rel=1e-9)
    assert pfd.extra(1e-9, 0.1) == pytest.approx(-10e-15, rel=1e-9)
    assert pfd.extra(1e-9, 0.95) == 0.0
    assert pfd.extra(1e-9) == 0.0
