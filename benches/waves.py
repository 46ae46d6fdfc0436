"""Waveform files of ngspice wrdata"""
from __future__ import annotations

from pathlib import Path

import numpy as np

# Take SimError from the same module object as the caller, so that `except spice.SimError` holds
# whether the benches are imported as a package or from their own folder.
if __package__ == "benches":
    from benches import spice
else:
    import spice


def read_waves(path: Path, least_rows: int = 2) -> dict[str, np.ndarray]:
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case vector name.

    Blank lines are skipped. A missing, short, ragged or garbled file, a non-number (nan, inf)
    and a scale that does not rise all fail."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"{path}: no waveform file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < least_rows + 1:
        raise spice.SimError(f"{path}: waveform file is empty or short ({len(lines)} lines)")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise spice.SimError(f"{path}: a vector name appears twice in the header")
    try:
        rows = [[float(x) for x in ln.split()] for ln in lines[1:]]
    except ValueError as exc:
        raise spice.SimError(f"{path}: unreadable waveform line") from exc
    if any(len(row) != len(names) for row in rows):
        raise spice.SimError(f"{path}: ragged waveform file")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise spice.SimError(f"{path}: waveform holds a non-number")
    scale = data[:, 0]
    if names[0] in ("time", "frequency") and np.any(np.diff(scale) < 0):
        raise spice.SimError(f"{path}: the {names[0]} scale does not rise")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t: np.ndarray, y: np.ndarray, level: float = 0.0, rising: bool = True) -> np.ndarray:
    """Times at which Y crosses LEVEL upward (or downward), interpolated linearly."""
    a, b = y[:-1] - level, y[1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    k = np.nonzero(hit)[0]
    return t[k] + (t[k + 1] - t[k]) * a[k] / (a[k] - b[k])
