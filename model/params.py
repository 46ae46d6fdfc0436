"""Loop parameters"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

CORNER_TEMP_C = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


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
    feed_pole_hz: float = 1.8e6          # Kvco(s) = Kvco (1 + s/wz) / (1 + s/wp)
    feed_zero_hz: float = 2.0e6
    ring_start_s: float = 50e-9
    # Stated, not measured: the pump's trim ready 2 us after power-on and 1 us after each closing,
    # taken until the power-on bench measures it (design review D18, E8).
    trim_power_on_s: float = 2e-6
    trim_closing_s: float = 1e-6
    tuning: dict[int, list[tuple[float, float]]] = field(default_factory=_typical_tuning)  # a band only the search reads has its vmid point alone

    # noise sources, one-sided
    icp_noise_a2hz: list[tuple[float, float]] = field(default_factory=list)     # (f Hz, A^2/Hz) at vctrl, cycle-averaged
    vco_pn_dbchz: list[tuple[float, float]] = field(default_factory=list)       # (offset Hz, dBc/Hz), free-running ring
    vctrl_noise_v2hz: list[tuple[float, float]] = field(default_factory=list)   # (f Hz, V^2/Hz), bias and gate feed at vctrl
    divider_pn_dbchz: float = math.nan                                           # white, at the divided output
    ref_pn_dbchz: float = -150.0

    # optional refinements, empty when not measured
    temp_c: float | None = None                                                  # None: the corner's temperature
    c2_curve: list[tuple[float, float]] = field(default_factory=list)           # (vctrl V, C2 F) in place of c2
    icp_mismatch_curve: list[tuple[float, float]] = field(default_factory=list)  # (vctrl V, mismatch) in place of icp_mismatch
    icp_by_band: dict[int, float] = field(default_factory=dict)                 # pump current set from the band code
    icp_lock_ratio: list[tuple[float, float]] = field(default_factory=list)     # (vctrl V, gain near lock / steady current)

    def f_osc(self, band: int, vctrl: float) -> float:
        """Static tuning curve of BAND, linear between the measured control voltages (flat for a
        band measured at one voltage)."""
        pts = self.tuning[band]
        v = min(max(vctrl, pts[0][0]), pts[-1][0])
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if v <= v1:
                return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
        return pts[-1][1]

    def kvco(self, band: int, vctrl: float, dv: float = 0.01) -> float:
        """Static gain of BAND at VCTRL (Hz/V)."""
        return (self.f_osc(band, vctrl + dv) - self.f_osc(band, vctrl - dv)) / (2 * dv)

    def icp_at(self, band: int, vctrl: float | None = None) -> float:
        """Pump current while BAND is selected (A), as the loop sees it near lock at VCTRL."""
        steady = self.icp_by_band.get(band, self.icp)
        if vctrl is None or not self.icp_lock_ratio:
            return steady
        return steady * _interpolate(self.icp_lock_ratio, vctrl)

    def mismatch_at(self, vctrl: float) -> float:
        """Pump mismatch (i_up - i_dn) / icp at VCTRL."""
        if not self.icp_mismatch_curve:
            return self.icp_mismatch
        return _interpolate(self.icp_mismatch_curve, vctrl)

    def c2_at(self, vctrl: float) -> float:
        """Capacitance on vctrl at VCTRL (F)."""
        if not self.c2_curve:
            return self.c2
        return _interpolate(self.c2_curve, vctrl)

    def kelvin(self) -> float:
        """Temperature of the filter resistor (K)."""
        if self.temp_c is not None:
            return self.temp_c + 273.15
        if self.corner not in CORNER_TEMP_C:
            raise ValueError(f"LoopParams: corner {self.corner!r} has no known temperature; set temp_c")
        return CORNER_TEMP_C[self.corner] + 273.15

    def bands(self) -> list[int]:
        return sorted(self.tuning)

    def validate(self, noise: bool = True) -> "LoopParams":
        """Raise ValueError naming the first missing or garbled field (noise fields when NOISE)."""
        def fail(name: str, why: str) -> None:
            raise ValueError(f"LoopParams.{name}: {why}")

        def positive(name: str) -> None:
            value = getattr(self, name)
            if not _is_number(value) or not value > 0:
                fail(name, f"must be a positive number, got {value!r}")

        def spectrum(name: str, positive_values: bool) -> None:
            pts = getattr(self, name)
            if not isinstance(pts, (list, tuple)) or not pts:
                fail(name, "is empty: the model bench must measure it")
            for point in pts:
                if len(point) != 2 or not all(_is_number(x) for x in point):
                    fail(name, f"holds a garbled point {point!r}")
            freqs = [p[0] for p in pts]
            if freqs[0] <= 0 or any(b <= a for a, b in zip(freqs, freqs[1:])):
                fail(name, "frequencies must be positive and rising")
            if positive_values and any(p[1] <= 0 for p in pts):
                fail(name, "densities must be positive")

        if not isinstance(self.n, int) or self.n < 1:
            fail("n", f"must be a positive integer, got {self.n!r}")
        for name in ("icp", "r1", "c1", "c2", "pfd_overlap_s", "divider_delay_s", "vmid",
                     "feed_pole_hz", "feed_zero_hz", "ring_start_s", "trim_power_on_s", "trim_closing_s"):
            positive(name)
        if not _is_number(self.icp_mismatch) or abs(self.icp_mismatch) >= 1:
            fail("icp_mismatch", f"must be a fraction below 1, got {self.icp_mismatch!r}")
        for name in ("vwin", "vctrl_range"):
            pair = getattr(self, name)
            if len(pair) != 2 or not all(_is_number(x) for x in pair) or not pair[0] < pair[1]:
                fail(name, f"must be (low, high), got {pair!r}")
        if not self.tuning:
            fail("tuning", "is empty")
        for band, pts in self.tuning.items():
            if not isinstance(band, int):
                fail("tuning", f"band {band!r} is not an integer")
            if not pts or any(len(p) != 2 or not all(_is_number(x) for x in p) for p in pts):
                fail("tuning", f"band {band} holds garbled points {pts!r}")
            if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])) or any(p[1] <= 0 for p in pts):
                fail("tuning", f"band {band} needs rising vctrl and positive frequencies")
        if noise:
            spectrum("icp_noise_a2hz", True)
            spectrum("vco_pn_dbchz", False)
            spectrum("vctrl_noise_v2hz", True)
            for name in ("divider_pn_dbchz", "ref_pn_dbchz"):
                value = getattr(self, name)
                if not _is_number(value) or not -250 < value < 0:
                    fail(name, f"must be a level in dBc/Hz, got {value!r}")
        if self.temp_c is not None and not _is_number(self.temp_c):
            fail("temp_c", f"must be a number, got {self.temp_c!r}")
        self.kelvin()
        if self.c2_curve:
            spectrum("c2_curve", True)
        if self.icp_lock_ratio:
            spectrum("icp_lock_ratio", True)
        for band, icp in self.icp_by_band.items():
            if not isinstance(band, int) or not _is_number(icp) or icp <= 0:
                fail("icp_by_band", f"garbled entry {band!r}: {icp!r}")
        return self

    def to_json(self, path: str | Path | None = None) -> str:
        """The fields as JSON text, also written to PATH when given."""
        data = asdict(self)
        data["tuning"] = {str(b): [list(p) for p in pts] for b, pts in self.tuning.items()}
        data["icp_by_band"] = {str(b): i for b, i in self.icp_by_band.items()}
        text = json.dumps(data, indent=1, allow_nan=True)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_json(cls, source: str | Path) -> "LoopParams":
        """Read a LoopParams written by to_json; every field must be there."""
        text = str(source)
        if not text.lstrip().startswith("{"):
            text = Path(source).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as err:
            raise ValueError(f"LoopParams JSON: unreadable ({err})") from err
        names = {f.name for f in fields(cls)}
        missing, unknown = names - set(data) - {"icp_mismatch_curve", "icp_lock_ratio", "trim_power_on_s", "trim_closing_s"}, set(data) - names
        if missing or unknown:
            raise ValueError(f"LoopParams JSON: missing {sorted(missing)}, unknown {sorted(unknown)}")
        try:
            data["tuning"] = {int(b): [tuple(p) for p in pts] for b, pts in data["tuning"].items()}
            data["icp_by_band"] = {int(b): i for b, i in data["icp_by_band"].items()}
            for name in ("vwin", "vctrl_range"):
                data[name] = tuple(data[name])
            for name in ("icp_noise_a2hz", "vco_pn_dbchz", "vctrl_noise_v2hz", "c2_curve", "icp_mismatch_curve", "icp_lock_ratio"):
                data[name] = [tuple(p) for p in data.get(name, [])]
        except (TypeError, ValueError, AttributeError) as err:
            raise ValueError(f"LoopParams JSON: garbled field ({err})") from err
        return cls(**data).validate()


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _interpolate(pts: list[tuple[float, float]], x: float) -> float:
    x = min(max(x, pts[0][0]), pts[-1][0])
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pts[-1][1]
