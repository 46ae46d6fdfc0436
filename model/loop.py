"""Loop dynamics"""
from __future__ import annotations

import math

from dataclasses import replace

import numpy as np

from .params import LoopParams

FREF_RANGE_HZ = (195e6, 205e6)
FREF_POINTS = 21


# open-loop transfers, s in rad/s

def pfd_cp(params: LoopParams, band: int, fref: float, s, vctrl: float | None = None):
    """Average pump current per radian of phase error, sampled once a reference period (A/rad)."""
    return params.icp_at(band, vctrl) / (2 * math.pi) * np.exp(-s / (2 * fref))


def filter_z(params: LoopParams, vctrl: float, s):
    """Impedance of r1 in series with c1, all in parallel with c2 (Ohm)."""
    r1, c1, c2 = params.r1, params.c1, params.c2_at(vctrl)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def kvco_s(params: LoopParams, band: int, vctrl: float, s):
    """Oscillator gain with the varactor feed's doublet (Hz/V)."""
    wz, wp = 2 * math.pi * params.feed_zero_hz, 2 * math.pi * params.feed_pole_hz
    return params.kvco(band, vctrl) * (1 + s / wz) / (1 + s / wp)


def vco(params: LoopParams, band: int, vctrl: float, s):
    """Output phase per volt on vctrl (rad/V)."""
    return 2 * math.pi * kvco_s(params, band, vctrl, s) / s


def divider(params: LoopParams, s):
    return np.exp(-s * params.divider_delay_s) / params.n


def open_loop(params: LoopParams, band: int, vctrl: float, fref: float, f_hz):
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return (pfd_cp(params, band, fref, s, vctrl) * filter_z(params, vctrl, s)
            * vco(params, band, vctrl, s) * divider(params, s))


def open_loop_phase_deg(params: LoopParams, band: int, vctrl: float, fref: float, f_hz):
    """Unwrapped phase of the open loop: each factor's own angle plus the delays."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    delay_s = 1 / (2 * fref) + params.divider_delay_s
    rational = np.angle(filter_z(params, vctrl, s)) + np.angle(vco(params, band, vctrl, s))
    return np.degrees(rational - s.imag * delay_s)


def crossing(params: LoopParams, band: int, vctrl: float, fref: float) -> tuple[float, float]:
    """Unity-gain frequency (Hz) and phase margin (deg) at one operating point."""
    def gain(f):
        return abs(open_loop(params, band, vctrl, fref, f))

    # bracket on a coarse grid, then bisect in log f
    grid = np.logspace(3, 10, 141)
    below = np.nonzero(np.abs(open_loop(params, band, vctrl, fref, grid)) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"open loop does not cross unity between 1 kHz and 10 GHz (band {band}, vctrl {vctrl})")
    lo, hi = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if gain(math.exp(mid)) >= 1 else (lo, mid)
    fc = math.exp(0.5 * (lo + hi))
    return fc, 180.0 + float(open_loop_phase_deg(params, band, vctrl, fref, fc))


# operating points the loop really uses

def band_crossings(params: LoopParams, band: int, target_hz: float) -> list[float]:
    """Control voltages inside the window where BAND's tuning curve passes TARGET_HZ."""
    low, high = params.vwin
    volts = sorted({low, high, *(v for v, _ in params.tuning[band] if low < v < high)})
    found = []
    for v0, v1 in zip(volts, volts[1:]):
        e0, e1 = params.f_osc(band, v0) - target_hz, params.f_osc(band, v1) - target_hz
        if e0 == 0:
            found.append(v0)
        elif e0 * e1 < 0:
            found.append(v0 + (v1 - v0) * e0 / (e0 - e1))
    if params.f_osc(band, volts[-1]) == target_hz:
        found.append(volts[-1])
    return found


def fref_grid(points: int = FREF_POINTS) -> np.ndarray:
    return np.linspace(*FREF_RANGE_HZ, points)


def searched_bands(params: LoopParams, fref: float, phases=(0.0, 0.25, 0.5, 0.75)) -> set[int]:
    """Bands the logic's held search picks for FREF, over the divider's starting phase."""
    from .lock import LogicTiming, Sequence

    picked = set()
    for phase in phases:
        sequence = Sequence(params, fref, LogicTiming(), phase)
        if sequence.search():
            picked.add(sequence.band)
    return picked


def used_points(params: LoopParams, frefs=None) -> list[tuple[int, float, float]]:
    """(band, vctrl, fref) where the loop locks, at the control voltage where it reaches N fref.

    The band is the one the logic's search picks, or its neighbour when the target lies outside
    that band's window (a window trip)."""
    points = []
    for fref in fref_grid() if frefs is None else frefs:
        target = params.n * fref
        reached = []
        for band in sorted(searched_bands(params, float(fref))):
            volts = band_crossings(params, band, target)
            if not volts:
                band += 1 if params.f_osc(band, params.vwin[1]) < target else -1
                volts = band_crossings(params, band, target) if band in params.tuning else []
            reached += [(band, float(v), float(fref)) for v in volts]
        if not reached:
            raise ValueError(f"no searched band reaches {target / 1e9:.4f} GHz inside vctrl "
                             f"{params.vwin[0]}-{params.vwin[1]} V")
        points += reached
    return points


def dynamics(params: LoopParams, points=None) -> dict:
    """Least and largest crossing and least phase margin over the used points."""
    params.validate(noise=False)
    points = used_points(params) if points is None else points
    rows = [(crossing(params, band, v, fref), (band, v, fref)) for band, v, fref in points]
    slowest = min(rows, key=lambda r: r[0][0])
    fastest = max(rows, key=lambda r: r[0][0])
    tightest = min(rows, key=lambda r: r[0][1])
    return {
        "bw_min_mhz": slowest[0][0] / 1e6,
        "bw_max_mhz": fastest[0][0] / 1e6,
        "pm_min_deg": tightest[0][1],
        "bw_min_at": slowest[1],
        "bw_max_at": fastest[1],
        "pm_min_at": tightest[1],
        "points": len(rows),
    }


# time-domain loop, one pump event at a time

class Plant:
    """Filter, varactor feed and divided phase between pump events, integrated exactly.

    The states are the c1 voltage, vctrl (on c2) and the varactor gate's low-passed copy w.
    The varactors see v_eff = a vctrl + (1 - a) w with a = wp / wz, which is the doublet
    (1 + s/wz) / (1 + s/wp) in partial fractions. The oscillator is linearised around
    v_lin at every event, so its phase needs only the integral of v_eff.
    """

    def __init__(self, params: LoopParams, vctrl: float):
        r1, c1, c2 = params.r1, params.c1, params.c2_at(vctrl)
        self.v0 = vctrl
        wp = 2 * math.pi * params.feed_pole_hz
        self.a = wp / (2 * math.pi * params.feed_zero_hz)

        # nudge a feed pole that sits on the filter pole, which would leave one mode for two
        filter_pole = (c1 + c2) / (r1 * c1 * c2)
        if abs(wp - filter_pole) < 1e-4 * filter_pole:
            wp *= 1.001
        system = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                           [1 / (r1 * c2), -1 / (r1 * c2), 0.0],
                           [0.0, wp, -wp]])

        eigenvalues, vectors = np.linalg.eig(system)
        self.modes = [float(x) for x in eigenvalues.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = list(self.inverse @ np.array([0.0, 1 / c2, 0.0]))
        self.to_veff = list(np.array([0.0, self.a, 1 - self.a]) @ self.vectors)
        self.to_vctrl = list(self.vectors[1])

    def settled(self, volts: float) -> list[float]:
        return list(self.inverse @ np.full(3, volts))

    def pinned(self, z: list[float], vctrl: float) -> list[float]:
        x = self.vectors @ np.array(z)
        x[1] = vctrl
        return list(self.inverse @ x)

    def veff(self, z: list[float]) -> float:
        return sum(c * zm for c, zm in zip(self.to_veff, z))

    def vctrl(self, z: list[float]) -> float:
        return sum(c * zm for c, zm in zip(self.to_vctrl, z))

    def advance(self, z: list[float], current: float, h: float) -> tuple[list[float], float]:
        """States after H seconds of CURRENT into vctrl, and the integral of v_eff over them."""
        out, integral = [], 0.0
        for lam, zm, bm, cm in zip(self.modes, z, self.drive, self.to_veff):
            x = lam * h
            if abs(x) < 1e-3:
                phi1 = h * (1 + x / 2 + x * x / 6 + x ** 3 / 24)
                phi2 = h * h * (0.5 + x / 6 + x * x / 24 + x ** 3 / 120)
            else:
                phi1 = math.expm1(x) / lam
                phi2 = (phi1 - h) / lam
            out.append((1 + lam * phi1) * zm + phi1 * bm * current)
            integral += cm * (phi1 * zm + phi2 * bm * current)
        return out, integral


class Pll:
    """Tristate PFD, pump, plant and divider, stepped from one edge or reset to the next.

    Edges that arrive while the PFD's reset is pending are lost, and a second edge on an input
    already high is ignored, which is how the tristate PFD slips cycles.
    """

    def __init__(self, params: LoopParams, band: int, plant: Plant, ref_edge, next_ref: int,
                 oscillator, t: float, theta: float, z: list[float], max_pulse_s: float = math.inf):
        self.params, self.band, self.plant = params, band, plant
        self.ref_edge = ref_edge              # k -> time of reference edge k
        self.oscillator = oscillator          # v_eff -> (f Hz, df/dv Hz/V)
        self.max_pulse_s = max_pulse_s        # relinearise a nonlinear oscillator this often while pumping
        icp = params.icp_at(band, plant.v0)
        self.i_up = icp * (1 + params.icp_mismatch / 2)
        self.i_dn = icp * (1 - params.icp_mismatch / 2)
        self.t, self.theta, self.z = t, theta, z
        self.up = self.dn = False
        self.reset_at = math.inf
        self.next_ref = next_ref
        self.next_div = math.floor(theta) + 1
        self.ref_times: dict[int, float] = {}
        self.div_times: dict[int, float] = {}
        self.slips = 0
        self._linearise()

    def retune(self, band: int, oscillator) -> None:
        """Switch the band under a running loop."""
        icp = self.params.icp_at(band, self.plant.v0)
        self.band, self.oscillator = band, oscillator
        self.i_up = icp * (1 + self.params.icp_mismatch / 2)
        self.i_dn = icp * (1 - self.params.icp_mismatch / 2)
        self._linearise()

    def _linearise(self) -> None:
        self.v_lin = self.plant.veff(self.z)
        self.f_lin, self.k_lin = self.oscillator(self.v_lin)

    def current(self) -> float:
        return self.i_up * self.up - self.i_dn * self.dn

    def vctrl(self) -> float:
        return self.plant.vctrl(self.z)

    def _ahead(self, h: float, current: float) -> tuple[list[float], float]:
        z, integral = self.plant.advance(self.z, current, h)
        theta = self.theta + (self.f_lin * h + self.k_lin * (integral - self.v_lin * h)) / self.params.n
        return z, theta

    def _move(self, h: float) -> None:
        self.z, self.theta = self._ahead(h, self.current())
        self.t += h
        low, high = self.params.vctrl_range
        vctrl = self.plant.vctrl(self.z)
        if not low <= vctrl <= high:
            self.z = self.plant.pinned(self.z, min(max(vctrl, low), high))

    def _to_div_edge(self, limit: float) -> float:
        """Seconds to the next divided edge, or inf when it lies beyond LIMIT."""
        current = self.current()
        f_now = self.f_lin + self.k_lin * (self.plant.veff(self.z) - self.v_lin)
        h = (self.next_div - self.theta) * self.params.n / f_now
        if h > 1.1 * limit + 1e-12:
            return math.inf
        for _ in range(8):
            z, theta = self._ahead(h, current)
            f_end = self.f_lin + self.k_lin * (self.plant.veff(z) - self.v_lin)
            correction = (theta - self.next_div) * self.params.n / f_end
            h -= correction
            if abs(correction) < 1e-17:
                break
        return max(h, 0.0) if h <= limit else math.inf

    def step(self, t_stop: float = math.inf) -> str | None:
        """Advance to the next event and apply it; None when T_STOP comes first."""
        to_ref = self.ref_edge(self.next_ref) - self.t
        to_reset = self.reset_at - self.t
        to_tick = self.max_pulse_s if self.current() else math.inf
        to_stop = t_stop - self.t
        limit = min(to_ref, to_reset, to_tick, to_stop)
        to_div = self._to_div_edge(limit)
        h = min(limit, to_div)
        self._move(max(h, 0.0))

        # apply the edge that came first
        if h == to_div:
            event = "div"
            self.theta = float(self.next_div)
            self.div_times[self.next_div] = self.t
            self.next_div += 1
            self.slips += self.dn
            if self.reset_at == math.inf:
                self.dn = True
        elif h == to_reset:
            event = "reset"
            self.up = self.dn = False
            self.reset_at = math.inf
        elif h == to_ref:
            event = "ref"
            self.ref_times[self.next_ref] = self.t
            self.next_ref += 1
            self.slips += self.up
            if self.reset_at == math.inf:
                self.up = True
        elif h == to_stop:
            event = None
        else:
            event = "tick"
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = self.t + self.params.pfd_overlap_s
        self._linearise()
        return event

    def run_until(self, t_stop: float) -> None:
        while self.step(t_stop) is not None:
            pass


def static_phase_error_s(params: LoopParams, vctrl: float | None = None) -> float:
    """Divided phase error at which the pump's mismatched pulses cancel (div after ref positive),
    at VCTRL where the pump's mismatch curve is known."""
    m = params.icp_mismatch if vctrl is None else params.mismatch_at(vctrl)
    overlap = params.pfd_overlap_s
    if m > 0:
        return -m * overlap / (1 - m / 2)
    return -m * overlap / (1 + m / 2)


def step_response(params: LoopParams, band: int, vctrl: float, step_ps: float, cycles: int,
                  fref: float, warmup: int = 16, pfd_skew_s: float = 0.0) -> np.ndarray:
    """Divided phase error (div after ref positive, ps) at each reference edge after a step.

    The reference edges move step_ps earlier from edge 0 on. The loop starts locked at vctrl,
    with the oscillator linear in its gain there, and runs WARMUP cycles before the step.
    PFD_SKEW_S is how much later the detector's DN path answers the divided clock's mid-swing
    crossing than its UP path answers the reference's, so the loop settles that much lower.
    """
    t_ref = 1 / fref
    params = replace(params, icp_mismatch=params.mismatch_at(vctrl))
    f_locked, gain = params.n * fref, params.kvco(band, vctrl)
    offset = static_phase_error_s(params)
    plant = Plant(params, vctrl)

    # the detector sees each reference edge the skew early
    def ref_edge(k: int) -> float:
        return k * t_ref - (step_ps * 1e-12 if k >= 0 else 0.0) - pfd_skew_s

    def oscillator(v: float) -> tuple[float, float]:
        return f_locked + gain * (v - vctrl), gain

    t0 = -(warmup + 0.5) * t_ref
    pll = Pll(params, band, plant, ref_edge, -warmup, oscillator, t0, (t0 - offset + pfd_skew_s) / t_ref,
              plant.settled(vctrl))
    pll.run_until((cycles - 0.5) * t_ref + abs(step_ps) * 1e-12)
    missing = [k for k in range(cycles) if k not in pll.div_times or k not in pll.ref_times]
    if missing:
        raise RuntimeError(f"step response lost edges {missing[:5]}")
    return np.array([(pll.div_times[k] - pll.ref_times[k] - pfd_skew_s) * 1e12 for k in range(cycles)])
