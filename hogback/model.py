"""Loop model of the synthesizer, with its parameters from block runs at the corner it runs at."""
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_simpson
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from hogback import measure

K_BOLTZMANN = 1.380649e-23
FREF = 32e6
N_LOCK = 28
TSTOP = 4e-6
REF_START = 2.1e-9           # the loop deck's first ref edge, 50% point
ETA = 0.75                   # ring edge shape factor of the ISF estimate
RING_STAGES = 3
PN_OFFSET = 1e6


class TableRange(ValueError):
    """A table was asked for a value outside the range it was measured over."""


class SimulationFailed(RuntimeError):
    """An ngspice run failed or left a figure unmeasured."""


# ---- measured tables ----

class Table:
    """y(x) by monotone cubic interpolation between measured points, never beyond them."""

    def __init__(self, x, y, name):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if len(x) < 2 or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
            raise ValueError(f"{name}: table needs increasing x and finite y")
        self.x, self.y, self.name = x, y, name
        self._spline = PchipInterpolator(x, y, extrapolate=False)
        self._slope = self._spline.derivative()

    def _check(self, x):
        x = np.asarray(x, float)
        span = 1e-9 * (self.x[-1] - self.x[0])
        if np.any(x < self.x[0] - span) or np.any(x > self.x[-1] + span) or np.any(~np.isfinite(x)):
            bad = x[(x < self.x[0] - span) | (x > self.x[-1] + span) | ~np.isfinite(x)].ravel()[0]
            raise TableRange(f"{self.name}: {bad:.6g} is outside the measured range "
                             f"{self.x[0]:.6g} to {self.x[-1]:.6g}")
        return np.clip(x, self.x[0], self.x[-1])

    def __call__(self, x):
        return self._spline(self._check(x))

    def slope(self, x):
        return self._slope(self._check(x))


# ---- loop filter, R and C1 with C2 shunt ----

@dataclass
class Filter:
    r: float
    c1: float
    c2: float

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.c1 * self.c2 / (self.c1 + self.c2)))

    def step(self, vc, vz, current, h):
        """Exact state after h seconds of a constant current into vc."""
        ct = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / ct
        charge = self.c1 * vz + self.c2 * vc + current * h
        across_final = current * self.r * self.c1 / ct
        across = across_final + (vc - vz - across_final) * np.exp(-h / tau)
        vc_new = (charge + self.c1 * across) / ct
        return vc_new, vc_new - across

    def resistor_to_vc(self, s):
        """vc per volt of the resistor's noise, the pump's output open."""
        return (1 / (s * self.c2)) / (self.r + 1 / (s * self.c1) + 1 / (s * self.c2))


# ---- linearised loop ----

def open_loop(f, icp, kvco, n, lf, fref=None):
    """L(j 2 pi f) = (Icp / 2 pi) Z (2 pi KVCO / s) / N, times e^(-sT/2) when fref is given."""
    s = 2j * np.pi * np.asarray(f, float)
    gain = icp / (2 * np.pi) * lf.impedance(s) * 2 * np.pi * kvco / s / n
    if fref is not None:
        gain = gain * np.exp(-s / (2 * fref))
    return gain


def crossover(icp, kvco, n, lf, fref=None):
    """Frequency at which |L| falls through 1."""
    magnitude = lambda f: abs(open_loop(f, icp, kvco, n, lf, fref)) - 1
    return brentq(lambda lf10: magnitude(10 ** lf10), 3.0, 10.0, xtol=1e-12)


def phase_margin(icp, kvco, n, lf, fref=None):
    """(phase margin in degrees, crossover in Hz). The sampling delay's phase is added unwrapped."""
    fc = 10 ** crossover(icp, kvco, n, lf, fref)
    delay = math.degrees(np.pi * fc / fref) if fref is not None else 0.0
    return 180 + math.degrees(np.angle(open_loop(fc, icp, kvco, n, lf))) - delay, fc


# ---- pump and PFD ----

@dataclass
class Pump:
    """Currents into vc from the pump's DC sweeps, the servo balanced (both switches on). The
    servo holds the replica at the error amplifier's filtered copy of vc (vf), so while vf sits
    below the replica's dropout the UP source gives a fraction lag(vf) of its balanced current.
    The start-up floor does not pass the servo: its share is what the UP table carries above the
    UP source's current at the lock voltage (servo_up)."""
    up: Table           # both on, net, plus DN alone
    dn: Table           # DN alone, out of vc
    both: Table         # both on, net into vc
    lag: Table = None   # UP source against its balanced value, against vf
    servo_up: float = math.inf

    def current(self, up_on, dn_on, vc, vf=None):
        if not up_on:
            return -float(self.dn(vc)) if dn_on else 0.0
        up = float(self.up(vc))
        if self.lag is not None and vf is not None:
            up -= min(up, self.servo_up) * (1 - float(self.lag(vf)))
        return up - float(self.dn(vc)) if dn_on else up


class ChargeCurve:
    """Charge a cycle that the transistors add to the DC currents' charge, against the offset
    t(fb) - t(ref), from the cycle-charge sweep. The sweep spans 12 ns each way; a longer pulse
    (in acquisition) adds no more than the longest swept pulse."""

    def __init__(self, offsets, excess):
        offsets, excess = np.asarray(offsets, float), np.asarray(excess, float)
        if len(offsets) < 3 or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(excess)):
            raise ValueError("charge curve needs three or more increasing offsets")
        self.offsets, self.excess = offsets, excess

    def __call__(self, offset):
        return float(np.interp(offset, self.offsets, self.excess))


@dataclass
class Detector:
    """PFD pulse timing from a run with aligned inputs, and the charge it adds at each reset:
    a constant, or a function of the cycle's offset and of the servo's filtered vc."""
    up_delay: float         # UP's lag behind ref
    up_width: float         # UP's reset pulse
    dn_width: float         # DN's reset pulse
    charge: float = 0.0     # extra charge a reset
    curve: ChargeCurve = None
    levels: dict = None     # vf -> ChargeCurve of what that vf adds to curve, below the lock voltage
    v_lock: float = None

    def windows(self, offset):
        """UP and DN windows of one lock cycle, ref at 0 and fb at offset."""
        later = max(0.0, offset)
        return (self.up_delay, later + self.up_delay + self.up_width), (offset, later + self.dn_width)

    def extra(self, offset, vf=None):
        if self.curve is None:
            return self.charge
        return self.curve(offset) + self.servo_share(offset, vf)

    def servo_share(self, offset, vf):
        """What a filtered vc below the lock voltage adds, linear in vf between the swept levels,
        the lowest level's below them, and nothing from the lock voltage up."""
        if not self.levels or vf is None or vf >= self.v_lock:
            return 0.0
        points = sorted(self.levels)
        values = [self.levels[v](offset) for v in points] + [0.0]
        return float(np.interp(vf, points + [self.v_lock], values))


def cycle_current(pump, pfd, offset, vc, vf=None):
    """Pump current of one lock cycle as (start, end, current) pieces."""
    (ua, ub), (da, db) = pfd.windows(offset)
    cuts = sorted({ua, ub, da, db})
    pieces = []
    for start, end in zip(cuts[:-1], cuts[1:]):
        middle = (start + end) / 2
        current = pump.current(ua <= middle < ub, da <= middle < db, vc, vf)
        if end > start and current != 0.0:
            pieces.append((start, end, current))
    return pieces


def cycle_charge(pump, pfd, offset, vc, vf=None):
    return pfd.extra(offset, vf) + sum((end - start) * current for start, end, current in cycle_current(pump, pfd, offset, vc, vf))


def lock_offset(pump, pfd, vc):
    """t(fb) - t(ref) at which one cycle's net charge is zero."""
    charge = lambda offset: cycle_charge(pump, pfd, offset, vc)
    return brentq(charge, -2e-9, 2e-9, xtol=1e-16)


def fourier(t, current, t0, fref):
    """First Fourier coefficient (1/T) integral of i e^(-j w (t - t0)) over one period from t0."""
    inside = (t >= t0) & (t <= t0 + 1 / fref)
    phase = np.exp(-2j * np.pi * fref * (t[inside] - t0))
    return np.trapezoid(current[inside] * phase, t[inside]) * fref


def reference_spur(first, lf, kvco, fref):
    """Spur at fref in dBc from the pump's first Fourier coefficient at lock: vc's ripple
    2 |I1| |Z(j w)| frequency-modulates the VCO, and each sideband is KVCO V / (2 fref)."""
    ripple = 2 * abs(first) * abs(lf.impedance(2j * np.pi * fref))
    return 20 * math.log10(kvco * ripple / (2 * fref)), ripple


# ---- event-driven loop from rest ----

@dataclass
class Loop:
    pump: Pump
    pfd: Detector
    lf: Filter
    vco: Table          # f(vc) in Hz
    n: int = N_LOCK
    fref: float = FREF
    servo_tau: float = 0.0      # the error amplifier's input low-pass
    first_fb: float = None      # the loop deck's first fb edge; None: after n VCO periods


def simulate(loop, tstop=TSTOP, vc=0.0, vz=0.0, max_step=0.5e-9, grid=20e-12, trace=None):
    """Ref, VCO and fb edges of a run from rest, the filter exact over each step. A list given as
    trace gets (t, vc, vz, vf, current) after each step."""
    period = 1 / loop.fref
    ref_edges = np.arange(REF_START, tstop, period)
    out_edges, fb_edges = [], []
    t, phase, vf = 0.0, 0.0, vc
    next_ref, next_fb = 0, loop.n
    pending_fb = loop.first_fb
    up_flag = dn_flag = False
    up_on = dn_on = (math.inf, -math.inf)
    reset_end = -math.inf
    while t < tstop:
        events = [tstop, t + max_step]
        if next_ref < len(ref_edges):
            events.append(ref_edges[next_ref])
        if pending_fb is not None and pending_fb > t:
            events.append(pending_fb)
        events += [x for x in (*up_on, *dn_on, reset_end) if x > t]
        t_next = min(events)
        current = loop.pump.current(up_on[0] <= t < up_on[1], dn_on[0] <= t < dn_on[1], vc,
                                    vf if loop.servo_tau > 0 else None)
        h = t_next - t
        steps = np.linspace(0.0, h, max(3, 2 * math.ceil(h / grid / 2) + 1))
        vcs, vzs = loop.lf.step(vc, vz, current, steps)
        phases = phase + cumulative_simpson(loop.vco(vcs), x=steps, initial=0.0)
        fb_hit = pending_fb is None and phases[-1] >= next_fb
        if fb_hit:
            k = int(np.searchsorted(phases, next_fb))
            h = steps[k - 1] + (next_fb - phases[k - 1]) / (phases[k] - phases[k - 1]) * (steps[k] - steps[k - 1])
            keep = steps < h
            steps, phases = np.append(steps[keep], h), np.append(phases[keep], next_fb)
            vcs, vzs = loop.lf.step(vc, vz, current, steps)
        for cycle in range(math.floor(phase) + 1, math.floor(phases[-1]) + 1):
            out_edges.append(t + np.interp(cycle, phases, steps))
        if loop.servo_tau > 0:
            vf = float(np.mean(vcs) + (vf - np.mean(vcs)) * math.exp(-steps[-1] / loop.servo_tau))
        vc, vz, phase = float(vcs[-1]), float(vzs[-1]), float(phases[-1])
        t = t + h if fb_hit else t_next
        if trace is not None:
            trace.append((t, vc, vz, vf, current))

        # the deck's first fb edge, then every n VCO periods
        if pending_fb is not None and t >= pending_fb:
            fb_hit, pending_fb, next_fb = True, None, phase

        # PFD set and reset
        if next_ref < len(ref_edges) and t >= ref_edges[next_ref]:
            if not up_flag and t >= reset_end:
                up_flag = True
                up_on = (t + loop.pfd.up_delay, math.inf)
            next_ref += 1
        if fb_hit:
            fb_edges.append(t)
            if not dn_flag and t >= reset_end:
                dn_flag = True
                dn_on = (t, math.inf)
            next_fb += loop.n
        if up_flag and dn_flag:
            offset = dn_on[0] - (up_on[0] - loop.pfd.up_delay)
            up_on = (up_on[0], t + loop.pfd.up_delay + loop.pfd.up_width)
            dn_on = (dn_on[0], t + loop.pfd.dn_width)
            reset_end = max(up_on[1], dn_on[1])
            up_flag = dn_flag = False
            vc += loop.pfd.extra(offset, vf if loop.servo_tau > 0 else None) / loop.lf.c2
    return ref_edges, np.array(out_edges), np.array(fb_edges)


def lock_time_ns(loop, tstop=TSTOP):
    """Lock time from rest with the loop bench's definition (hogback.measure)."""
    ref_edges, out_edges, fb_edges = simulate(loop, tstop)
    t_lock = measure.lock_time(ref_edges, out_edges, loop.n, loop.fref)
    return (t_lock * 1e9 if t_lock is not None else measure.NOT_LOCKED_NS), (ref_edges, out_edges, fb_edges)


# ---- phase noise at an offset (an estimate) ----

def ring_phase_noise(node_noise, node_charge, offset, stages=RING_STAGES, eta=ETA):
    """Free-running L(offset) of a ring from one node's current noise in A^2/Hz (ISF estimate)."""
    gamma_rms2 = 2 * np.pi ** 2 / (3 * eta ** 3 * stages ** 3)
    return stages * gamma_rms2 * node_noise / (2 * node_charge ** 2 * (2 * np.pi * offset) ** 2)


def loop_phase_noise(loop, icp, kvco, offset, vco_l, pump_noise, duty, resistor_noise):
    """L(offset) in dBc/Hz of the locked loop and its parts (VCO, pump, resistor), each in dBc/Hz."""
    gain = open_loop(offset, icp, kvco, loop.n, loop.lf, loop.fref)
    s = 2j * np.pi * offset
    vco = vco_l * abs(1 / (1 + gain)) ** 2
    pump = (2 * np.pi / icp) ** 2 * duty * pump_noise * abs(loop.n * gain / (1 + gain)) ** 2 / 2
    resistor = resistor_noise * abs(loop.lf.resistor_to_vc(s)) ** 2 * abs(2 * np.pi * kvco / s) ** 2 * abs(1 / (1 + gain)) ** 2 / 2
    parts = {"vco": vco, "pump": pump, "resistor": resistor}
    return 10 * math.log10(sum(parts.values())), {name: 10 * math.log10(value) for name, value in parts.items()}


# ---- block runs (ngspice decks in $SIGNOFF_DIR) ----

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VCO_POINTS = [0.0, 0.3, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4]
VCO_TSTOP = 24e-9
VCO_SETTLE = 6e-9
PUMP_STEP = 0.05
PFD_TSTOP = 67e-9
SERVO_STEP = 0.05
# t(fb) - t(ref) of the cycle-charge runs, both lead orders, a few ps to 12 ns
CHARGE_OFFSETS = [-12e-9, -4e-9, -150e-12, -40e-12, 0.0, 40e-12, 150e-12, 4e-9, 12e-9]
CHARGE_TSTOP = 126e-9
# the servo's filtered vc held below the lock voltage, and the UP pulses swept there
SERVO_LEVELS = [0.35, 0.65]
LEVEL_OFFSETS = [0.0, 4e-9, 12e-9]
CHARGE_READ = 4             # the run's fourth ref edge, after three cycles of the pump's own state
START_TSTOP = 45e-9
PFD_CYCLE = 35e-9

# ibias source into four diode units, as in the vco bench
BIAS = """ib{k} {supply} nb{k} dc 10u
rib{k} {supply} nb{k} 10meg
xmb{k}a nb{k} nb{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb{k}b nb{k} nb{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb{k}c nb{k} nb{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb{k}d nb{k} nb{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def pump_copy(name, up, dn, inn=None):
    """One cp + ea, switch commands at DC through 1 kOhm, vc through ammeter vs{name}; the error
    amplifier's vc input on vc, or on the node inn."""
    high, low = "dhi", "0"
    up_node, upb_node = (high, low) if up else (low, high)
    return f"""vs{name} vcs vc{name} dc 0
ru{name} u{name} {up_node} 1k
rub{name} ub{name} {upb_node} 1k
rd{name} d{name} {high if dn else low} 1k
rdb{name} db{name} {low if dn else high} 1k
ii{name} 0 ib{name} dc 10u
rib{name} ib{name} 0 10meg
xcp{name} u{name} ub{name} d{name} db{name} vc{name} rep{name} vgp{name} ib{name} ibea{name} vdda 0 cp
xea{name} rep{name} {inn or f"vc{name}"} vgp{name} ibea{name} vdda 0 ea
"""


def pump_deck(env):
    """I into vc against vc from 0 to vdda: a both on, b DN alone, c UP alone (floor included)."""
    return f"""* model: pump currents against vc
.include {env['header']}
.include {env['netlist']}
vsup vdda 0 {{vdd}}
vhi dhi 0 {{vddd}}
vcs vcs 0 dc 0
{pump_copy('a', True, True)}{pump_copy('b', False, True)}{pump_copy('c', True, False)}
.control
dc vcs 0 {env['vdd']:.4f} {PUMP_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pump.txt i(vsa) i(vsb) i(vsc)
.endc
.end
"""


def servo_deck(env, v_lock):
    """Both switches on at the lock voltage, the error amplifier's vc input on its own source vf:
    UP against vf, and the amplifier's input low-pass from vf to innf."""
    return f"""* model: UP current against the servo's filtered vc
.include {env['header']}
.include {env['netlist']}
vsup vdda 0 {{vdd}}
vhi dhi 0 {{vddd}}
vcs vcs 0 dc {v_lock:.5f}
vfs vfs 0 dc {v_lock:.5f} ac 1
{pump_copy('f', True, True, inn='vfs')}{pump_copy('d', False, True)}.control
dc vfs 0 {env['vdd']:.4f} {SERVO_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata servo.txt i(vsf) i(vsd)
ac dec 10 10k 100meg
wrdata servo_ac.txt v(xeaf.innf)
.endc
.end
"""


def charge_deck(env, v_lock, root, offsets=CHARGE_OFFSETS, vf=None, name="charge"):
    """PFD, pump and filter at the lock voltage, fb from div23t's output stage at a series of
    offsets: four reference cycles a run, the filter's current written for each. With vf given,
    the error amplifier's vc input sits on a source at vf, as when the servo's filtered copy of vc
    lags a moving vc."""
    dv, dvc = env["vdd"] - 1.8, v_lock - 0.9
    targets = " ".join(f"{offset:.4g}" for offset in offsets)
    inn = "vc" if vf is None else "vfs"
    lag = "" if vf is None else f"vfs vfs 0 {vf:.4f}\n"
    return f"""* model: pump charge a reference cycle against phase
.include {env['header']}
.include {env['netlist']}
.include {root}/benches/refclock.inc
.include {root}/benches/fbdrive.inc
.param toff=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* ref 14.1 ns late, so that fb can lead it by 12 ns in the first cycle while ref still starts low,
* as the PFD's idle start (a and d low) needs
xref ref refclock delay=14.1n
vyas ya 0 pulse({{vddd}} 0 {{14n+toff-60p}} 60p 60p 1n 31.25n)
xfb ya fb vddd fbdrive
xpfd ref fb up upb dn dnb vddd 0 pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda 0 cp
xea rep {inn} vgp ib_ea vdda 0 ea
{lag}xlf vc lfg lf
vsense lfg 0 0
.ic v(vc)={v_lock:.5f} v(xlf.vz)={v_lock:.5f}
.ic v(xpfd.a)=0 v(xpfd.d)=0
.nodeset v(ibias)=0.76 v(ib_ea)={0.69 + 0.07 * dv:.4f} v(rep)={v_lock:.5f} v(vgp)={1.09 + 0.93 * dv:.4f}
.nodeset v(xea.tn)={0.37 - 0.08 * dv + 0.85 * dvc:.4f} v(xea.tp)={1.48 + 0.34 * dv + 0.8 * dvc:.4f}
.nodeset v(xea.xa)={0.69 + 0.09 * dv:.4f} v(xea.ga)={0.25 - 0.2 * dv:.4f} v(xea.gb)={0.25 - 0.2 * dv:.4f}
.nodeset v(xea.fa)={1.31 + 1.27 * dv:.4f} v(xea.fb)={1.33 + 1.22 * dv:.4f}
.option method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ref) v(fb) i(vsense)
* fb stage's delay at toff = 0, so that each run's offset lands near its target
tran 5p 20n 0 10p
let tr = 0
let tf = 0
meas tran tr when v(ref)={env['vddd'] / 2:.4f} rise=1
meas tran tf when v(fb)={env['vddd'] / 2:.4f} rise=1
* values pass between runs as strings, because a plot's vectors end with the next run
let stage = tf - tr
set stages = "$&stage"
set k = "0"
foreach target {targets}
  let shift = $target - $stages
  set shifts = "$&shift"
  alterparam toff = $shifts
  reset
  tran 5p {CHARGE_TSTOP:.4g} 0 100p
  wrdata {name}_{{$k}}.txt v(ref) v(fb) i(vsense)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
"""


def start_deck(env, root):
    """The loop deck's start, run to its first few fb edges."""
    return f"""* model: the loop deck's first fb edge
.include {env['header']}
.include {env['netlist']}
.include {root}/cells/hogback.spice
.include {root}/benches/refclock.inc
.include {root}/benches/start.inc
.option method=gear klu reltol=1e-3 xtrtol=7
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
xref ref refclock delay={REF_START:.4g}
xn n4 n3 n2 n1 n0 npins n={N_LOCK}
vrsts rsts 0 pwl(0 0 5n 0 5.2n {{vddd}})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
cout out 0 50f
cerr n_err 0 10f
.ic v(xdut.vc)=0 v(xdut.xlf.vz)=0
.control
save v(xdut.fb) v(xdut.vc)
tran 5p {START_TSTOP:.4g} 0 15p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata start.txt v(xdut.fb) v(xdut.vc)
.endc
.end
"""


def vco_deck(env):
    """f(vc): one copy of the vco, loaded as in the loop (filter, div23t, 50 fF), one run a point.

    Runs one after another, not copies side by side: fourteen rings in one circuit made every
    step follow every ring's edges, and the sweep took 82 s at tt."""
    points = VCO_POINTS + [env["vdd"]]
    runs = "".join(f"""alter vcs dc = {v:.4f}
tran 5p {VCO_TSTOP:.4g} 0 15p
wrdata vco_{k}.txt v(ck)
""" for k, v in enumerate(points))
    return f"""* model: vco frequency against vc
.include {env['header']}
.include {env['netlist']}
vsup vdda 0 {{vdd}}
vcs vcs 0 0
rvc vcs vc 10k
xlf vc 0 lf
xv vc ck out nb0 vdda 0 vco
xdiv ck vdda 0 dco dmo vdda 0 div23t
cdco dco 0 5f
cdmo dmo 0 5f
cwck ck 0 5f
cout out 0 50f
{BIAS.format(k=0, supply='vdda')}.ic v(xv.r1)=0
.control
save v(ck)
set wr_singlescale
set wr_vecnames
option numdgt=10
{runs}.endc
.end
""", points


def pfd_deck(env, v_lock):
    """One aligned PFD cycle into the pump at the lock voltage, with the pfd bench's sources."""
    return f"""* model: PFD reset pulse, skew and charge
.include {env['header']}
.include {env['netlist']}
vdd vddd 0 {{vddd}}
vdda vdda 0 {{vdd}}
vsrc_ref refs 0 pulse(0 {{vddd}} 5n 200p 200p 15.425n 31.25n)
rref refs ref 50
vsrc_fb fbs 0 pulse(0 {{vddd}} 5.04n 120p 120p 1.1n 31.25n)
rfb fbs fb 200
xpfd ref fb up upb dn dnb vddd 0 pfd
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
vcs vcs 0 dc {v_lock:.5f}
vsc vcs vc dc 0
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda 0 cp
xea rep vc vgp ib_ea vdda 0 ea
.ic v(xpfd.a)=0 v(xpfd.d)=0
.control
save v(up) v(dn) i(vsc)
tran 2p {PFD_TSTOP:.4g} 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pfd.txt v(up) v(dn) i(vsc)
.endc
.end
"""


def open_ring(netlist):
    """The vco subcircuit with its first stage's gates moved from r3 to a new port rin."""
    lines, inside, body = Path(netlist).read_text().splitlines(), False, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
            body.append(" ".join([".subckt", "vco_open"] + words[2:] + ["r1", "r3", "rin"]))
            continue
        if inside:
            if words and words[0].lower().startswith("x") and len(words) > 3 and words[1] == "r1" and words[2] == "r3":
                words[2] = "rin"
                line = " ".join(words)
            body.append(line)
            if words[:1] == [".ends"]:
                break
    moved = sum(1 for line in body if " r1 rin " in line)
    if not inside or moved != 2:
        raise SimulationFailed(f"vco in the netlist: {moved} first-stage devices with drain r1 and gate r3, 2 expected")
    return "\n".join(body) + "\n"


def noise_deck(env, v_lock):
    """Filter AC and .noise of the filter resistor, the pump and one ring stage, at the lock voltage."""
    return f"""* model: filter values and noise at the lock voltage
.include {env['header']}
.include {env['netlist']}
{open_ring(env['netlist'])}
vsup vdda 0 {{vdd}}
vhi dhi 0 {{vddd}}
* filter driven at vc
vlf lfin 0 dc {v_lock:.5f} ac 1
xlf lfin 0 lf
* filter resistor's noise: short-circuit current at vc into vsr, read as volts by hr
vnr nrs 0 dc {v_lock:.5f} ac 0
vsr nrs lfr dc 0
xlfn lfr 0 lf
hr hro 0 vsr 1
* pump with both switches on: its output noise current into vsp, read by hp
vcs vcs 0 dc {v_lock:.5f} ac 0
{pump_copy('p', True, True)}hp hpo 0 vsp 1
* ring opened before its first stage; rin follows r3 at DC only, so every node sits at its
* switching point and the first stage's input is grounded for AC
vvc vcr 0 dc {v_lock:.5f}
xvo vcr ckr outr nb0 vdda 0 r1r r3r rinr vco_open
rbrk r3r rinr 1g
cbrk rinr 0 1
ckr ckr 0 10f
cor outr 0 50f
iin 0 r1r dc 0 ac 1
{BIAS.format(k=0, supply='vdda')}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 4 10k 100meg
wrdata lf_ac.txt i(vlf) v(xlf.vz)
noise v(hro) vnr dec 1 {PN_OFFSET:.4g} {PN_OFFSET:.4g}
wrdata noise_r.txt onoise_spectrum
noise v(hpo) vcs dec 1 {PN_OFFSET:.4g} {PN_OFFSET:.4g}
wrdata noise_cp.txt onoise_spectrum
noise v(r1r) iin dec 1 {PN_OFFSET:.4g} {PN_OFFSET:.4g}
wrdata noise_ring.txt inoise_spectrum
ac lin 1 20g 20g
wrdata ring_ac.txt v(r1r)
.endc
.end
"""


# ---- reading the runs ----

def read_table(path, rows=1):
    """A wrdata table (one header line). Fails on a missing, short or garbled file."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name}: not written (the run failed)")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"{path.name}: garbled ({error})") from None
    if data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path.name}: {data.shape[0]} rows, {rows} expected, or non-finite values")
    return data


def falling_edges(t, v, level):
    return measure.rising_edges(t, -np.asarray(v), -level)


def first_after(edges, t0, what):
    later = edges[edges > t0]
    if len(later) == 0:
        raise SimulationFailed(f"no {what} after {t0 * 1e9:.2f} ns")
    return float(later[0])


def fit_filter(data):
    """R, C1, C2 from the filter driven at vc: vz = 1 / (1 + s R C1), Y = s C2 + s C1 / (1 + s R C1)."""
    f = data[:, 0]
    s = 2j * np.pi * f
    current = -(data[:, 1] + 1j * data[:, 2])
    vz = data[:, 3] + 1j * data[:, 4]
    keep = f <= 10e6
    tau = float(np.median(((1 / vz - 1) / s)[keep].real))
    basis = np.column_stack([np.ones(keep.sum()), 1 / (1 + s[keep] * tau)])
    target = current[keep] / s[keep]
    stacked = np.vstack([basis.real, basis.imag])
    (c2, c1), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    lf = Filter(tau / c1, c1, c2)
    error = np.max(np.abs(lf.impedance(s[keep]) * current[keep] - 1))
    if error > 0.02:
        raise SimulationFailed(f"filter fit misses the AC run by {error * 100:.1f}%")
    return lf


def fit_low_pass(data):
    """Time constant of v = 1 / (1 + s tau) from an AC run (frequency, real, imaginary)."""
    s = 2j * np.pi * data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]
    keep = np.abs(response) > 0.1
    tau = float(np.median(((1 / response - 1) / s)[keep].real))
    if not tau > 0 or np.max(np.abs(1 / (1 + s[keep] * tau) - response[keep])) > 0.02:
        raise SimulationFailed("the servo's input does not fit a single low-pass")
    return tau


def cycle_record(path, vddd, read=CHARGE_READ, fref=FREF):
    """(offset, net charge, first harmonic) of the cycle around a charge run's read-th ref edge:
    the offset is t(fb) - t(ref) of the nearest fb edge, and the cycle runs from 14 ns before
    that ref edge for one period, so that both lead orders' pulses lie inside it."""
    data = read_table(path, 100)
    t, ref, fb, current = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    ref_edges = measure.rising_edges(t, ref, vddd / 2)
    fb_edges = measure.rising_edges(t, fb, vddd / 2)
    if len(ref_edges) < read or len(fb_edges) == 0:
        raise SimulationFailed(f"{path.name}: {len(ref_edges)} ref edges, {read} needed")
    t_ref = ref_edges[read - 1]
    start = t_ref - 14e-9
    if start < t[0] or start + 1 / fref > t[-1]:
        raise SimulationFailed(f"{path.name}: the read cycle is not inside the run")
    offsets = fb_edges - t_ref
    offset = float(offsets[np.argmin(np.abs(offsets))])
    inside = (t >= start) & (t <= start + 1 / fref)
    charge = float(np.trapezoid(current[inside], t[inside]))
    return offset, charge, fourier(t, current, start, fref)


def read_sweep(folder, name, targets, vddd):
    """The cycle records of one charge deck's runs, in the order of their targets, each checked:
    its offset near its target, and its long pulse's charge of the offset's sign (a PFD that
    started in the other state gives the other sign)."""
    runs = [cycle_record(folder / f"{name}_{k}.txt", vddd) for k in range(len(targets))]
    for (offset, charge, _), target in zip(runs, targets):
        if abs(offset - target) > 20e-12 + 0.05 * abs(target):
            raise SimulationFailed(f"charge run at {target * 1e12:.0f} ps: fb is {offset * 1e12:.0f} ps from ref")
        if abs(offset) > 100e-12 and charge * offset <= 0:
            raise SimulationFailed(f"charge run at {offset * 1e12:.0f} ps: {charge * 1e15:.1f} fC, the wrong sign")
    return runs


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        env = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                   corner=os.environ.get("SIGNOFF_CORNER", "?"))
        env["vddd"] = float(os.environ.get("SIGNOFF_VDDD", env["vdd"]))
    except (KeyError, ValueError) as error:
        raise SimulationFailed(f"signoff's environment is incomplete ({error})") from None
    return folder, env


def run_deck(folder, name, text, times):
    """Write name.sp in folder, run ngspice in batch mode, and book its time."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    times[name] = time.monotonic() - start
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise SimulationFailed(f"{name}.sp: ngspice exit {done.returncode}; " + "; ".join(errors[:3]))


def characterise(folder, env, times):
    """Every block figure the model takes, from runs at this corner."""
    blocks = {}

    # VCO tuning
    text, points = vco_deck(env)
    run_deck(folder, "vco", text, times)
    freqs = []
    for k in range(len(points)):
        data = read_table(folder / f"vco_{k}.txt", 100)
        edges = measure.rising_edges(data[:, 0], data[:, 1], env["vdd"] / 2)
        edges = edges[edges > VCO_SETTLE]
        freqs.append((len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else 0.0)
    blocks["vco"] = Table(points, freqs, "f(vc)")
    target = N_LOCK * FREF
    above = np.nonzero(np.array(freqs) > target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SimulationFailed(f"f(vc) does not cross {target / 1e6:.0f} MHz between {points[0]} and {points[-1]} V")
    k = above[0]
    blocks["v_lock"] = brentq(lambda v: float(blocks["vco"](v)) - target, points[k - 1], points[k], xtol=1e-9)

    # pump currents
    run_deck(folder, "pump", pump_deck(env), times)
    data = read_table(folder / "pump.txt", int(env["vdd"] / PUMP_STEP))
    vc = data[:, 0]
    both, dn, up_alone = -data[:, 1], data[:, 2], -data[:, 3]
    blocks["both"] = Table(vc, both, "I both on(vc)")
    blocks["dn"] = Table(vc, dn, "I_dn(vc)")
    blocks["up"] = Table(vc, both + dn, "I_up(vc)")
    blocks["up_alone"] = Table(vc, up_alone, "I_up alone(vc)")

    # PFD pulses and charge
    run_deck(folder, "pfd", pfd_deck(env, blocks["v_lock"]), times)
    data = read_table(folder / "pfd.txt", 100)
    t, up, dn, current = data[:, 0], data[:, 1], data[:, 2], -data[:, 3]
    half = env["vddd"] / 2
    up_rise = first_after(measure.rising_edges(t, up, half), PFD_CYCLE, "up rising edge")
    up_fall = first_after(falling_edges(t, up, half), up_rise, "up falling edge")
    dn_rise = first_after(measure.rising_edges(t, dn, half), PFD_CYCLE, "dn rising edge")
    dn_fall = first_after(falling_edges(t, dn, half), dn_rise, "dn falling edge")
    cycle = (t >= PFD_CYCLE) & (t <= PFD_CYCLE + 1 / FREF)
    if t[-1] < PFD_CYCLE + 1 / FREF:
        raise SimulationFailed("pfd run ends before its cycle")
    charge = float(np.trapezoid(current[cycle], t[cycle]))
    windows = Detector(up_rise - dn_rise, up_fall - up_rise, dn_fall - dn_rise)
    pump = Pump(blocks["up"], blocks["dn"], blocks["both"])
    blocks["pfd"] = Detector(windows.up_delay, windows.up_width, windows.dn_width,
                             charge - cycle_charge(pump, windows, 0.0, blocks["v_lock"]))
    blocks["pfd_charge"] = charge

    # servo against its filtered vc, and the filter's time constant
    run_deck(folder, "servo", servo_deck(env, blocks["v_lock"]), times)
    data = read_table(folder / "servo.txt", int(env["vdd"] / SERVO_STEP))
    vf, up = data[:, 0], -data[:, 1] + data[:, 2]
    balanced = float(np.interp(blocks["v_lock"], vf, up))
    blocks["lag"] = Table(vf, up / balanced, "UP against vf")
    blocks["servo_tau"] = fit_low_pass(read_table(folder / "servo_ac.txt", 10))

    # cycle charge against offset, and the current's first harmonic at each offset
    root = Path.cwd().resolve()
    run_deck(folder, "charge", charge_deck(env, blocks["v_lock"], root), times)
    sweep = sorted(read_sweep(folder, "charge", CHARGE_OFFSETS, env["vddd"]))
    blocks["charge_sweep"] = np.array([(offset, charge) for offset, charge, _ in sweep])
    blocks["first_harmonic"] = np.array([first for _, _, first in sweep])

    # the same pulses with the servo's filtered vc held low
    blocks["charge_levels"] = {}
    for vf in [v for v in SERVO_LEVELS if v < blocks["v_lock"] - 0.05]:
        name = f"charge_vf{round(vf * 100)}"
        run_deck(folder, name, charge_deck(env, blocks["v_lock"], root, LEVEL_OFFSETS, vf, name), times)
        runs = read_sweep(folder, name, LEVEL_OFFSETS, env["vddd"])
        blocks["charge_levels"][vf] = np.array([(offset, charge) for offset, charge, _ in runs])

    # the loop deck's first fb edge
    build = subprocess.run(["iverilog", "-g2012", "-s", "nctl_cosim", "-o", "nctl.vvp",
                            str(root / "tb/nctl_cosim.sv"), str(root / "rtl/nctl.sv")],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationFailed(f"iverilog: {build.stderr.strip()[:200]}")
    run_deck(folder, "start", start_deck(env, root), times)
    data = read_table(folder / "start.txt", 100)
    blocks["first_fb"] = first_after(measure.rising_edges(data[:, 0], data[:, 1], env["vddd"] / 2), 0.0, "fb edge in the start run")

    # filter and noise
    run_deck(folder, "noise", noise_deck(env, blocks["v_lock"]), times)
    blocks["lf"] = fit_filter(read_table(folder / "lf_ac.txt", 10))
    # ngspice writes noise densities in V/sqrt(Hz), and hr and hp read 1 A as 1 V
    omega = 2 * np.pi * PN_OFFSET
    short = read_table(folder / "noise_r.txt")[0, 1] ** 2
    blocks["resistor_noise"] = short * abs(blocks["lf"].r + 1 / (1j * omega * blocks["lf"].c1)) ** 2
    blocks["pump_noise"] = read_table(folder / "noise_cp.txt")[0, 1] ** 2
    blocks["node_noise"] = read_table(folder / "noise_ring.txt")[0, 1] ** 2
    ring = read_table(folder / "ring_ac.txt")[0]
    admittance = 1 / (ring[1] + 1j * ring[2])
    blocks["node_c"] = admittance.imag / (2 * np.pi * ring[0])
    return blocks


def build_loop(blocks):
    """The loop from the block runs: the pump's DC currents with the servo's lag, and the PFD's
    windows with the charge the transistors add to those currents' charge at each offset."""
    pump = Pump(blocks["up"], blocks["dn"], blocks["both"], blocks["lag"], float(blocks["up"](blocks["v_lock"])))
    old = blocks["pfd"]
    windows = Detector(old.up_delay, old.up_width, old.dn_width)
    offsets, charges = blocks["charge_sweep"].T
    excess = [charge - cycle_charge(pump, windows, offset, blocks["v_lock"]) for offset, charge in zip(offsets, charges)]
    curve = ChargeCurve(offsets, excess)
    levels = {}
    for vf, sweep in blocks.get("charge_levels", {}).items():
        share = [charge - cycle_charge(pump, windows, offset, blocks["v_lock"], vf) - curve(offset) for offset, charge in sweep]
        levels[vf] = ChargeCurve(sweep[:, 0], share)
    pfd = Detector(old.up_delay, old.up_width, old.dn_width, curve=curve, levels=levels, v_lock=blocks["v_lock"])
    return Loop(pump, pfd, blocks["lf"], blocks["vco"], servo_tau=blocks["servo_tau"], first_fb=blocks["first_fb"])


def chord(blocks, a, b):
    """Mean pump current between offsets a and b from the cycle-charge sweep."""
    offsets, charges = blocks["charge_sweep"].T
    return float((np.interp(b, offsets, charges) - np.interp(a, offsets, charges)) / (b - a))


def figures(blocks, env):
    """The model's figures, as (name, value) pairs, notes, and the phase-noise curve."""
    loop = build_loop(blocks)
    pump = loop.pump
    v_lock = blocks["v_lock"]
    kvco = float(loop.vco.slope(v_lock))
    i_up, i_dn = float(pump.up(v_lock)), float(pump.dn(v_lock))
    icp = (i_up + i_dn) / 2
    pm, fc = phase_margin(icp, kvco, loop.n, loop.lf, loop.fref)
    pm_continuous, _ = phase_margin(icp, kvco, loop.n, loop.lf)
    i_pulse = chord(blocks, -100e-12, 100e-12)
    pm_pulse, fc_pulse = phase_margin(i_pulse, kvco, loop.n, loop.lf, loop.fref)
    t_lock, _ = lock_time_ns(loop)
    offset = lock_offset(pump, loop.pfd, v_lock)
    offsets = blocks["charge_sweep"][:, 0]
    first = np.interp(offset, offsets, blocks["first_harmonic"].real) + 1j * np.interp(offset, offsets, blocks["first_harmonic"].imag)
    spur, ripple = reference_spur(first, loop.lf, kvco, loop.fref)
    kelvin = env["temp"] + 273.15
    node_charge = blocks["node_c"] * env["vdd"]
    vco_l = ring_phase_noise(blocks["node_noise"], node_charge, PN_OFFSET)
    duty = (loop.pfd.dn_width + abs(offset)) * loop.fref
    pn, parts = loop_phase_noise(loop, icp, kvco, PN_OFFSET, vco_l, blocks["pump_noise"], duty, blocks["resistor_noise"])
    values = [
        ("pm_deg", pm), ("pm_no_sampling_deg", pm_continuous), ("fc_mhz", fc / 1e6),
        ("lock_time_ns", t_lock), ("spo_ps", offset * 1e12),
        ("spur_dbc", spur), ("ripple_uv", ripple * 1e6),
        ("pn_1mhz_dbc", pn), ("pn_vco_dbc", parts["vco"]), ("pn_pump_dbc", parts["pump"]),
        ("pn_resistor_dbc", parts["resistor"]), ("pn_vco_free_dbc", 10 * math.log10(vco_l)),
        ("v_lock_v", v_lock), ("kvco_ghz_per_v", kvco / 1e9),
        ("i_up_ua", i_up * 1e6), ("i_dn_ua", i_dn * 1e6),
        ("i_up_alone_ua", float(blocks["up_alone"](v_lock)) * 1e6),
        ("i_up_min_ua", float(np.min(pump.up(np.linspace(0, 0.5, 11)))) * 1e6),
        ("cycle_charge_fc", blocks["pfd_charge"] * 1e15),
        ("reset_ps", loop.pfd.dn_width * 1e12), ("skew_ps", loop.pfd.up_delay * 1e12),
        ("up_width_ps", loop.pfd.up_width * 1e12), ("reset_charge_fc", loop.pfd.extra(0.0) * 1e15),
        ("i_pulse_ua", i_pulse * 1e6), ("pm_pulse_deg", pm_pulse), ("fc_pulse_mhz", fc_pulse / 1e6),
        ("i_near_ua", chord(blocks, -40e-12, 40e-12) * 1e6),
        ("i_long_up_ua", chord(blocks, 1e-9, 3e-9) * 1e6), ("i_long_dn_ua", chord(blocks, -3e-9, -1e-9) * 1e6),
        ("servo_tau_us", loop.servo_tau * 1e6), ("first_fb_ns", loop.first_fb * 1e9),
        ("r_kohm", loop.lf.r / 1e3), ("c1_pf", loop.lf.c1 * 1e12), ("c2_pf", loop.lf.c2 * 1e12),
        ("r_noise_ratio", blocks["resistor_noise"] / (4 * K_BOLTZMANN * kelvin * loop.lf.r)),
        ("f_0v_mhz", float(loop.vco(0.0)) / 1e6), ("f_vdda_mhz", float(loop.vco(env["vdd"])) / 1e6),
        ("ring_node_noise_pa", math.sqrt(blocks["node_noise"]) * 1e12), ("ring_node_ff", blocks["node_c"] * 1e15),
    ]
    notes = [
        "pm_deg: the loop linearised at the lock point with the measured KVCO and Icp = (I_up + I_dn) / 2, sampling delay e^(-sT/2) included",
        "pm_pulse_deg: the same with the pump's mean current over offsets of +-100 ps from the cycle-charge sweep (i_pulse_ua)",
        "lock_time_ns: event-driven model from the loop deck's start (vc = 0, its first fb edge), the loop bench's count window and +-0.1% rule; the pump from its DC currents, the servo's input lag and the cycle-charge sweeps (at the lock voltage, and with the servo's input held at 0.35 and 0.65 V); not in the model: the lift of ibias in acquisition (design notes)",
        "spo_ps: zero of the cycle-charge sweep on transistors (PFD, pump, amplifier and filter at the lock voltage)",
        "spur_dbc: the pump current's first harmonic at that offset, from the same sweep, through the filter's fitted impedance and KVCO",
        "pn_1mhz_dbc: an estimate; the VCO part from .noise of one ring node at its switching point (ISF estimate, eta 0.75), pump and resistor noise from .noise, reference and divider noiseless",
        "r_kohm, c1_pf, c2_pf: fitted to an AC run of the filter as netlisted at this corner",
    ]
    curve = phase_noise_curve(loop, icp, kvco, duty, blocks, node_charge)
    return values, notes, curve


def phase_noise_curve(loop, icp, kvco, duty, blocks, node_charge, offsets=np.logspace(4, 8, 41)):
    """L(f) and its parts over offsets, the pump's and resistor's densities taken as white at their
    1 MHz values (an estimate, as at 1 MHz)."""
    rows = []
    for offset in offsets:
        vco_l = ring_phase_noise(blocks["node_noise"], node_charge, offset)
        total, parts = loop_phase_noise(loop, icp, kvco, offset, vco_l, blocks["pump_noise"], duty,
                                        blocks["resistor_noise"])
        rows.append((offset, total, parts["vco"], parts["pump"], parts["resistor"], 10 * math.log10(vco_l)))
    return np.array(rows)


def main(argv=None):
    started = time.monotonic()
    times = {}
    try:
        folder, env = environment()
        blocks = characterise(folder, env, times)
        values, notes, curve = figures(blocks, env)
        np.savetxt(folder / "pn.txt", curve, fmt="%.6g",
                   header="offset_hz total_dbc vco_dbc pump_dbc resistor_dbc vco_free_dbc (estimate)")
    except (SimulationFailed, TableRange, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    for name, value in values:
        print(f"{name} = {value:.6g}")
    for name, seconds in times.items():
        print(f"note: {name} run {seconds:.1f} s")
    print(f"note: model total {time.monotonic() - started:.1f} s at {env['corner']}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
