"""Phase noise and jitter by source"""
from __future__ import annotations

import math

import numpy as np

from .loop import divider, filter_z, open_loop, pfd_cp, used_points, vco
from .params import LoopParams

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 100e6)
SOURCES = ("ref", "pump", "r1", "vctrl", "ring", "divider")


def offsets(points: int = 2001) -> np.ndarray:
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), points)


def log_interpolate(table: list[tuple[float, float]], f_hz: np.ndarray, in_db: bool = False) -> np.ndarray:
    """A tabulated spectrum at F_HZ, straight in log-log, carried on at its end slopes."""
    freqs = np.log10([p[0] for p in table])
    levels = np.array([p[1] for p in table], dtype=float)
    if not in_db:
        levels = 10 * np.log10(levels)
    x = np.log10(f_hz)
    out = np.interp(x, freqs, levels)
    if len(table) > 1:
        low_slope = (levels[1] - levels[0]) / (freqs[1] - freqs[0])
        high_slope = (levels[-1] - levels[-2]) / (freqs[-1] - freqs[-2])
        out = np.where(x < freqs[0], levels[0] + low_slope * (x - freqs[0]), out)
        out = np.where(x > freqs[-1], levels[-1] + high_slope * (x - freqs[-1]), out)
    return out if in_db else 10 ** (out / 10)


def dbc_to_rad2(level_dbchz):
    """L(f) in dBc/Hz to the one-sided phase spectrum S_phi (rad^2/Hz)."""
    return 2 * 10 ** (np.asarray(level_dbchz) / 10)


def output_phase_noise(params: LoopParams, band: int, vctrl: float, fref: float,
                       f_hz: np.ndarray) -> dict[str, np.ndarray]:
    """One-sided output phase spectrum of every source through its own transfer (rad^2/Hz)."""
    s = 2j * math.pi * f_hz
    loop_gain = open_loop(params, band, vctrl, fref, f_hz)
    correction = 1 / (1 + loop_gain)
    forward = filter_z(params, vctrl, s) * vco(params, band, vctrl, s) * correction

    # transfers to the output phase
    from_ref = np.abs(pfd_cp(params, band, fref, s, vctrl) * forward) ** 2                 # = |N G / (1 + G)|^2
    from_pump = np.abs(forward) ** 2                                                # (rad/A)^2
    c1, c2, r1 = params.c1, params.c2_at(vctrl), params.r1
    r1_to_vctrl = 1 / (1 + s * r1 * c2 + c2 / c1)
    from_r1 = np.abs(r1_to_vctrl * vco(params, band, vctrl, s) * correction) ** 2
    from_vctrl = np.abs(vco(params, band, vctrl, s) * correction) ** 2
    from_ring = np.abs(correction) ** 2

    return {
        "ref": from_ref * dbc_to_rad2(params.ref_pn_dbchz),
        "pump": from_pump * log_interpolate(params.icp_noise_a2hz, f_hz),
        "r1": from_r1 * 4 * BOLTZMANN * params.kelvin() * r1,
        "vctrl": from_vctrl * log_interpolate(params.vctrl_noise_v2hz, f_hz),
        "ring": from_ring * dbc_to_rad2(log_interpolate(params.vco_pn_dbchz, f_hz, in_db=True)),
        "divider": from_ref * dbc_to_rad2(params.divider_pn_dbchz),
    }


def rms_jitter_s(f_hz: np.ndarray, s_phi: np.ndarray, f_out_hz: float) -> float:
    """Rms jitter from a one-sided phase spectrum over F_HZ (trapezoids in f)."""
    variance = float(np.sum(0.5 * (s_phi[1:] + s_phi[:-1]) * np.diff(f_hz)))
    return math.sqrt(variance) / (2 * math.pi * f_out_hz)


def jitter_at(params: LoopParams, band: int, vctrl: float, fref: float) -> dict[str, float]:
    f_hz = offsets()
    spectra = output_phase_noise(params, band, vctrl, fref, f_hz)
    f_out = params.n * fref
    figures = {f"jitter_{name}_ps": rms_jitter_s(f_hz, spectra[name], f_out) * 1e12 for name in SOURCES}
    figures["jitter_ps"] = rms_jitter_s(f_hz, sum(spectra.values()), f_out) * 1e12
    return figures


def jitter(params: LoopParams, points=None) -> dict:
    """Integrated jitter, 10 kHz to 100 MHz, at the worst used point, in total and by source.

    This is an estimate. ngspice's devices are silent in transient and it has no periodic
    noise analysis, so each source is a measured sensitivity or .noise density (the pump's
    cycle-averaged current noise, the feed and bias noise referred to vctrl, the ring's phase
    noise from its impulse sensitivity function, the divider's white floor) or a thermal
    formula (4kTR of r1), carried to the output through the small-signal loop.
    """
    params.validate()
    points = used_points(params) if points is None else points
    rows = [(jitter_at(params, band, v, fref), (band, v, fref)) for band, v, fref in points]
    worst, where = max(rows, key=lambda row: row[0]["jitter_ps"])
    return {**worst, "jitter_at": where}
