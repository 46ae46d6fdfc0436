"""Tap edges and spacing"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TAPS = ("0", "90", "180", "270")
FORWARD = ("0", "90", "180", "270")
BACKWARD = ("0", "270", "180", "90")
HYSTERESIS = 0.1        # share of each tap's peak differential level


class ReaderError(ValueError):
    """A waveform that cannot give a reading."""


@dataclass
class TapReading:
    direction: int
    order: tuple[str, ...]
    period_ps: float
    cycles: int
    rise_err_ps: dict[str, float]
    fall_err_ps: dict[str, float]
    duty_pct: dict[str, float]
    spread_ps: float = 0.0
    pairs: list[str] = field(default_factory=list)

    @property
    def worst_pair(self) -> tuple[str, str, float]:
        """(pair, edge, signed error) with the largest magnitude."""
        best = ("", "", 0.0)
        for edge, errs in (("rise", self.rise_err_ps), ("fall", self.fall_err_ps)):
            for pair in self.pairs:
                if abs(errs[pair]) > abs(best[2]):
                    best = (pair, edge, errs[pair])
        return best

    @property
    def spacing_err_ps(self) -> float:
        return abs(self.worst_pair[2])

    @property
    def duty_min_pct(self) -> float:
        return min(self.duty_pct.values())

    @property
    def duty_max_pct(self) -> float:
        return max(self.duty_pct.values())


def load_wrdata(path: str | Path, t_end: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Time and signal columns of an ngspice wrdata file, in either of its layouts."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ReaderError(f"{path}: cannot read: {exc}") from exc
    if not text.strip():
        raise ReaderError(f"{path}: empty file")

    # Reject a file cut inside its last line
    if not text.endswith("\n"):
        raise ReaderError(f"{path}: truncated (the last line has no end)")

    lines = [ln for ln in text.splitlines() if ln.strip()]
    if lines[0].split()[0].lower() == "time":
        lines = lines[1:]
    if not lines:
        raise ReaderError(f"{path}: no data below the header")

    # Parse every row
    width = len(lines[0].split())
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if len(tokens) != width:
            raise ReaderError(f"{path}: data line {number} has {len(tokens)} columns, not {width}")
        try:
            rows.append([float(tok) for tok in tokens])
        except ValueError as exc:
            raise ReaderError(f"{path}: data line {number} is garbled: {line.strip()[:60]!r}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReaderError(f"{path}: a value is not finite")

    # Split off time, shared or beside every vector
    t = data[:, 0]
    if width >= 4 and width % 2 == 0 and all(np.array_equal(data[:, k], t) for k in range(2, width, 2)):
        signals = data[:, 1::2]
    elif width >= 2:
        signals = data[:, 1:]
    else:
        raise ReaderError(f"{path}: only one column")

    if np.any(np.diff(t) <= 0):
        first = int(np.argmax(np.diff(t) <= 0)) + 1
        raise ReaderError(f"{path}: time does not increase at data line {first + 1}")
    if t_end is not None and t[-1] < t_end * (1 - 1e-6):
        raise ReaderError(f"{path}: truncated at {t[-1]:.4g} s, the run ends at {t_end:.4g} s")
    return t, signals


def crossings(t: np.ndarray, d: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Interpolated rising and falling zero crossings of D, with hysteresis against ripple."""
    h = HYSTERESIS * float(np.max(np.abs(d)))
    if h <= 0:
        return np.array([]), np.array([])
    state = np.zeros(d.size, dtype=int)
    state[d > h] = 1
    state[d < -h] = -1
    marked = np.flatnonzero(state)
    rises, falls = [], []
    for i, j in zip(marked[:-1], marked[1:]):
        if state[i] == state[j]:
            continue

        # Take the last zero crossing between the two bands, so ripple near zero counts once.
        seg = d[i:j + 1]
        sign = np.signbit(seg)
        k = int(np.flatnonzero(sign[:-1] != sign[1:])[-1])
        a, b = i + k, i + k + 1
        tz = t[a] - d[a] * (t[b] - t[a]) / (d[b] - d[a])
        (rises if state[j] > 0 else falls).append(tz)
    return np.array(rises), np.array(falls)


def _lags(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """For each edge of FIRST, the time to the next edge of SECOND (edges of FIRST with none dropped)."""
    idx = np.searchsorted(second, first, side="right")
    keep = idx < second.size
    return second[idx[keep]] - first[keep]


def read_signals(t: np.ndarray, signals: np.ndarray, t_start: float = 0.0,
                 min_cycles: int = 4, source: str = "waveform") -> TapReading:
    """Reading of four differential taps (eight columns p, n in the order 0, 90, 180, 270), or of
    two (four columns, 0 and 90), whose complements then stand for 180 and 270."""
    if signals.ndim != 2 or signals.shape[1] not in (4, 8):
        raise ReaderError(f"{source}: {signals.shape[-1]} signal columns; four or eight are read")
    diff = signals[:, 0::2] - signals[:, 1::2]
    if diff.shape[1] == 2:
        diff = np.column_stack([diff, -diff])

    # Find every tap's crossings in the window
    keep = t >= t_start
    edges = {}
    for k, tap in enumerate(TAPS):
        rise, fall = crossings(t[keep], diff[keep, k])
        if rise.size < min_cycles + 1 or fall.size < min_cycles + 1:
            raise ReaderError(f"{source}: tap {tap} has {min(rise.size, fall.size)} crossings "
                              f"after {t_start:.4g} s; {min_cycles + 1} are needed")
        edges[tap] = (rise, fall)

    # Average the period over tap 0's whole cycles
    rise0 = edges["0"][0]
    cycles = rise0.size - 1
    period = (rise0[-1] - rise0[0]) / cycles

    # Tell the direction by where 90 falls
    lag90 = float(np.mean(_lags(rise0, edges["90"][0])))
    direction = 1 if lag90 < period / 2 else 0
    order = FORWARD if direction else BACKWARD
    pairs = [f"{a}->{b}" for a, b in zip(order, order[1:] + order[:1])]

    # Compare each adjacent pair, rising and falling edges apart
    rise_err, fall_err, spread = {}, {}, 0.0
    for a, b in zip(order, order[1:] + order[:1]):
        for edge, errs in ((0, rise_err), (1, fall_err)):
            lags = _lags(edges[a][edge], edges[b][edge])
            if lags.size < min_cycles:
                raise ReaderError(f"{source}: {a}->{b} has {lags.size} edge pairs")
            err = lags - period / 4
            errs[f"{a}->{b}"] = float(np.mean(err)) * 1e12
            spread = max(spread, float(np.ptp(err)) * 1e12)

    # Average each tap's duty cycle
    duty = {}
    for tap in TAPS:
        rise, fall = edges[tap]
        high = _lags(rise[:-1], fall)
        whole = np.diff(rise)[:high.size]
        duty[tap] = float(np.mean(high / whole)) * 100

    reading = TapReading(direction=direction, order=order, period_ps=period * 1e12, cycles=cycles,
                         rise_err_ps=rise_err, fall_err_ps=fall_err, duty_pct=duty,
                         spread_ps=spread, pairs=pairs)
    if not all(math.isfinite(v) for v in [*rise_err.values(), *fall_err.values(), *duty.values()]):
        raise ReaderError(f"{source}: a figure is not finite")
    return reading


def read_taps(path: str | Path, t_start: float = 0.0, t_end: float | None = None,
              min_cycles: int = 4) -> TapReading:
    """Reading of an ngspice wrdata file of the taps (see read_signals for the columns)."""
    t, signals = load_wrdata(path, t_end)
    return read_signals(t, signals, t_start, min_cycles, str(path))
