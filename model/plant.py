"""The PLL as the logic sees it"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

from model.params import LoopParams


@dataclass
class Monitor:
    """XOR average against the ladder at the chopped StrongARM."""
    gain_v_per_ps: float = 7e-3
    ps_per_code: float = 0.293
    offset_v: float = 50e-3     # about 24 codes, the worst chopped offset of the 30 samples
    spacing_err_ps: float = 0.0

    def decide(self, code: int, chop: int) -> int:
        """cmp_out after one strobe: 1 when the XOR average is above the ladder (chop low)."""
        signal = self.gain_v_per_ps * self.spacing_err_ps
        ladder = self.gain_v_per_ps * self.ps_per_code * (code - 64)

        # chop inverts the XOR average and the ladder span, not the offsets after them
        core = signal - ladder if chop == 0 else ladder - signal
        return int(core + self.offset_v > 0)


@dataclass
class Plant:
    """Sampled loop, one update a reference cycle, driven by the logic's outputs."""
    params: LoopParams = field(default_factory=LoopParams)
    fref_hz: float = 200e6
    launches: list[bool] = field(default_factory=list)
    seed: int = 1
    freq_scale: float = 1.0
    freq_offset_hz: float = 0.0
    jitter_s: float = 0.0
    monitor: Monitor = field(default_factory=Monitor)
    trim_power_on_s: float | None = None     # None takes the parameters' stated time
    trim_closing_s: float | None = None

    # logic outputs, set by the bench before each step
    band: int = 0
    cp_hold: bool = True
    ring_en: bool = False
    ring_alt: int = 0

    ref_running: bool = True
    vctrl_force: float | None = None
    trim_force: tuple[int, int] | None = None    # (trim_lo, trim_hi) in place of the trim's own

    def __post_init__(self) -> None:
        self.rng = random.Random(self.seed)
        self.v2 = self.v1 = self.params.vmid
        self.v_avg = self.params.vmid
        self.phase = self.rng.random()
        self.pfd_state = 0
        self.t = 0.0
        self.running = False
        self.forward = True
        self.start_at = None
        self.launch_alts: list[int] = []
        self.phase_err_s = 0.0
        self.slip_pending = 0.0
        if self.trim_power_on_s is None:
            self.trim_power_on_s = self.params.trim_power_on_s
        if self.trim_closing_s is None:
            self.trim_closing_s = self.params.trim_closing_s
        self.trim_ready_at = self.trim_power_on_s
        self.closings = 0
        self._held_last = True
        self._band_last = self.band

    # ring start and direction
    def _ring(self) -> None:
        if not self.ring_en:
            self.running, self.start_at = False, None
            return
        if self.start_at is None:
            self.start_at = self.t + self.params.ring_start_s
            index = len(self.launch_alts)
            self.forward = self.launches[index] if index < len(self.launches) else True
            self.launch_alts.append(self.ring_alt)
            self.phase = self.rng.random()
        self.running = self.t >= self.start_at

    @property
    def dir(self) -> int:
        return int(self.running and self.forward)

    @property
    def vctrl(self) -> float:
        return self.v2

    @property
    def vwin_lo(self) -> int:
        return int(self.v2 < self.params.vwin[0])

    @property
    def vwin_hi(self) -> int:
        return int(self.v2 > self.params.vwin[1])

    # pump trim
    # The replica's midpoint is taken to lag vctrl until a stated time after power-on and after each
    # closing, a band step with the loop closed included, because it then follows a new vctrl.
    def _trim(self) -> None:
        closing = not self.cp_hold and (self._held_last or self.band != self._band_last)
        if closing:
            self.closings += 1
            self.trim_ready_at = max(self.trim_ready_at, self.t + self.trim_closing_s)
        self._held_last, self._band_last = self.cp_hold, self.band

    @property
    def trim_ready(self) -> bool:
        return self.t >= self.trim_ready_at

    @property
    def trim_lo(self) -> int:
        if self.trim_force is not None:
            return self.trim_force[0]
        return int(not self.trim_ready and self.v2 >= self.params.vmid)

    @property
    def trim_hi(self) -> int:
        if self.trim_force is not None:
            return self.trim_force[1]
        return int(not self.trim_ready and self.v2 < self.params.vmid)

    def f_osc(self) -> float:
        if not self.running:
            return 0.0
        return self.freq_scale * self.params.f_osc(self.band, self.v_avg) + self.freq_offset_hz

    # tristate PFD over one cycle
    def pfd(self, ref_edges: list[float], div_edges: list[float], period: float) -> float:
        """Net pump-on time (up minus down, s) between this cycle's edges."""
        events = sorted([(t, 1) for t in ref_edges] + [(t, -1) for t in div_edges])
        net, last = 0.0, 0.0
        for t, kind in events:
            net += self.pfd_state * (t - last)
            last = t
            self.pfd_state = 0 if self.pfd_state == -kind else max(-1, min(1, self.pfd_state + kind))
        return net + self.pfd_state * (period - last)

    # second-order filter, exact over one cycle
    def filter_z(self, charge: float, period: float) -> None:
        p = self.params
        if self.cp_hold:
            self.v2 = self.v_avg = p.vmid
            self.v1 += (p.vmid - self.v1) * (1 - math.exp(-period / (p.r1 * p.c1)))
            return
        self.v2 += charge / p.c2
        c_sum = p.c1 + p.c2
        tau = p.r1 * p.c1 * p.c2 / c_sum
        v_inf = (p.c1 * self.v1 + p.c2 * self.v2) / c_sum
        diff = self.v2 - self.v1
        decay = math.exp(-period / tau)
        self.v_avg = v_inf + diff * (tau / period) * (1 - decay) * p.c1 / c_sum
        diff *= decay
        self.v2 = v_inf + diff * p.c1 / c_sum
        self.v1 = v_inf - diff * p.c2 / c_sum

        # the pump runs out of headroom at the ends of its range
        low, high = p.vctrl_range
        self.v2, self.v1 = min(max(self.v2, low), high), min(max(self.v1, low), high)
        self.v_avg = min(max(self.v_avg, low), high)

    def step(self) -> list[tuple[float, int]]:
        """Advance one reference period; div_clk edges in it as (offset s, level)."""
        p = self.params
        period = 1.0 / self.fref_hz
        self._ring()
        self._trim()

        # divider: div_clk rises at whole and falls at half divided cycles
        f_div = self.f_osc() / p.n

        # a slip adds divided cycles at once, or holds the divider for as many
        if f_div > 0 and self.slip_pending > 0:
            f_div += self.slip_pending / period
            self.slip_pending = 0.0
        elif f_div > 0 and self.slip_pending < 0:
            held = min(f_div * period, -self.slip_pending)
            self.slip_pending += held
            f_div -= held / period
        edges = []
        if f_div > 0:
            start, end = self.phase, self.phase + f_div * period
            k = math.floor(start * 2) + 1
            while k / 2 <= end:
                t = (k / 2 - start) / f_div
                if self.jitter_s:
                    t += self.rng.gauss(0.0, self.jitter_s)
                edges.append((min(max(t, 0.0), period * (1 - 1e-9)), int(k % 2 == 0)))
                k += 1
            self.phase = end
            edges.sort()

        # pump charge into the filter
        ref_edges = [0.0] if self.ref_running else []
        on_s = self.pfd(ref_edges, [t for t, level in edges if level], period)
        self.phase_err_s = on_s
        up, down = p.icp * (1 + p.icp_mismatch / 2), p.icp * (1 - p.icp_mismatch / 2)
        charge = on_s * (up if on_s > 0 else down)
        if self.cp_hold:
            self.pfd_state = 0
        self.filter_z(charge, period)
        if self.vctrl_force is not None:
            self.v2 = self.v1 = self.v_avg = self.vctrl_force

        self.t += period
        return edges

    def slip(self, cycles: float) -> None:
        """Move the divided clock by CYCLES: ahead within one reference period, or back by holding it."""
        self.slip_pending += cycles

    def cmp_out(self, code: int, chop: int) -> int:
        return self.monitor.decide(code, chop)


def shifted_tuning(params: LoopParams, shift_hz: float = 0.0, swing: float = 1.0) -> dict:
    """Every band's curve moved by SHIFT_HZ, its swing about vmid scaled by SWING."""
    tuning = {}
    for band, points in params.tuning.items():
        centre = params.f_osc(band, params.vmid)
        tuning[band] = [(v, centre + shift_hz + swing * (f - centre)) for v, f in points]
    return tuning
