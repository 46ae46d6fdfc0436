"""Loop parameters"""
from __future__ import annotations

import math
from dataclasses import dataclass, field


def _typical_tuning() -> dict[int, list[tuple[float, float]]]:
    """Band -> [(vctrl V, f Hz)], shaped like the osc bench at tt until a fit replaces it."""
    vctrls = [0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 0.90]
    swing_hz, centre_v, width_v = 90e6, 0.55, 0.30
    step_hz = 62e6
    base = 6.4e9 - swing_hz * math.tanh((0.57 - centre_v) / width_v)
    return {band: [(v, base + (band - 7) * step_hz + swing_hz * math.tanh((v - centre_v) / width_v))
                   for v in vctrls] for band in range(16)}


@dataclass
class LoopParams:
    corner: str = "tt"
    n: int = 32
    icp: float = 360e-6
    icp_mismatch: float = 0.0            # (i_up - i_dn) / icp at the locked vctrl
    r1: float = 12e3
    c1: float = 26.5e-12
    c2: float = 0.9e-12                  # the varactors' source and drain on vctrl
    pfd_overlap_s: float = 0.46e-9
    divider_delay_s: float = 0.4e-9
    vmid: float = 0.6
    vwin: tuple[float, float] = (0.35, 0.85)
    vctrl_range: tuple[float, float] = (0.1, 1.1)
    feed_pole_hz: float = 1.8e6          # varactor gate feed: Kvco(s) = Kvco (1 + s/wz) / (1 + s/wp)
    feed_zero_hz: float = 2.0e6
    ring_start_s: float = 50e-9
    tuning: dict[int, list[tuple[float, float]]] = field(default_factory=_typical_tuning)

    def f_osc(self, band: int, vctrl: float) -> float:
        """Static tuning curve of BAND, linear between the measured control voltages."""
        pts = self.tuning[band]
        v = min(max(vctrl, pts[0][0]), pts[-1][0])
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if v <= v1:
                return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
        return pts[-1][1]

    def kvco(self, band: int, vctrl: float, dv: float = 0.01) -> float:
        """Static gain of BAND at VCTRL (Hz/V)."""
        return (self.f_osc(band, vctrl + dv) - self.f_osc(band, vctrl - dv)) / (2 * dv)
