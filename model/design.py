"""Pump current by band group"""
from __future__ import annotations

import math
from dataclasses import replace

from .loop import crossing, used_points
from .params import LoopParams

BW_LIMITS_HZ = (3e6, 6e6)


def group_of(band: int, groups: int, bands: int = 16) -> int:
    return band * groups // bands


def pump_current_by_band(corners: list[LoopParams], groups: int = 4) -> dict[int, float]:
    """Pump current for each band code (A), one value for each group of adjacent codes.

    The logic sees only the band code, so one table serves every corner. Each group takes
    the current that centres its crossings, over the used points of every corner where its
    codes are used, on the geometric middle of the bandwidth limits. The crossing moves
    almost in proportion to the pump current, so a few secant steps on log(icp) find it.
    """
    target = math.sqrt(BW_LIMITS_HZ[0] * BW_LIMITS_HZ[1])
    reference = corners[0].icp
    by_group: dict[int, list[tuple[LoopParams, int, float, float]]] = {}
    for params in corners:
        for band, vctrl, fref in used_points(params):
            by_group.setdefault(group_of(band, groups), []).append((params, band, vctrl, fref))

    table = {}
    for group, points in sorted(by_group.items()):
        icp = reference
        for _ in range(6):
            crossings = [crossing(replace(p, icp=icp, icp_by_band={}), band, v, fref)[0]
                         for p, band, v, fref in points]
            middle = math.sqrt(min(crossings) * max(crossings))
            icp *= target / middle
        for band in range(16):
            if group_of(band, groups) == group:
                table[band] = icp
    return table
