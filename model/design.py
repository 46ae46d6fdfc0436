"""Pump current by band group"""
from __future__ import annotations

import math
from dataclasses import replace

from .loop import crossing, used_points
from .params import LoopParams

BW_LIMITS_HZ = (3e6, 6e6)
PM_LIMIT_DEG = 55.0
JITTER_LIMIT_PS = 1.5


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


def retuned(params: LoopParams, icp_scale: float = 1.0, r1_scale: float = 1.0, c1_scale: float = 1.0,
            c2_added: float = 0.0) -> LoopParams:
    """PARAMS with the pump current, R and C1 scaled and C2_ADDED (F) more on vctrl.

    The pump's current noise is taken to scale with its current, as its sources' gm does at a
    fixed overdrive."""
    return replace(params, icp=params.icp * icp_scale,
                   icp_by_band={b: i * icp_scale for b, i in params.icp_by_band.items()},
                   icp_noise_a2hz=[(f, n * icp_scale) for f, n in params.icp_noise_a2hz],
                   r1=params.r1 * r1_scale, c1=params.c1 * c1_scale, c2=params.c2 + c2_added,
                   c2_curve=[(v, c + c2_added) for v, c in params.c2_curve])


def judged(corners: list[LoopParams], **change) -> dict[str, float]:
    """Worst bandwidths, phase margin and jitter over CORNERS after the filter change CHANGE."""
    from .noise import jitter
    from .loop import dynamics

    rows = []
    for params in corners:
        tuned = retuned(params, **change)
        points = used_points(tuned)
        rows.append({**dynamics(tuned, points), "jitter_ps": jitter(tuned, points)["jitter_ps"]})
    return {"bw_min_mhz": min(r["bw_min_mhz"] for r in rows), "bw_max_mhz": max(r["bw_max_mhz"] for r in rows),
            "pm_min_deg": min(r["pm_min_deg"] for r in rows), "jitter_ps": max(r["jitter_ps"] for r in rows)}


def meets(figures: dict[str, float]) -> bool:
    return (figures["bw_min_mhz"] >= BW_LIMITS_HZ[0] / 1e6 and figures["bw_max_mhz"] <= BW_LIMITS_HZ[1] / 1e6
            and figures["pm_min_deg"] >= PM_LIMIT_DEG and figures["jitter_ps"] <= JITTER_LIMIT_PS)


def margin(figures: dict[str, float]) -> float:
    """The least ratio of a figure to its limit, 1 or more when every row is met."""
    return min(figures["bw_min_mhz"] / (BW_LIMITS_HZ[0] / 1e6), (BW_LIMITS_HZ[1] / 1e6) / figures["bw_max_mhz"],
               figures["pm_min_deg"] / PM_LIMIT_DEG, JITTER_LIMIT_PS / figures["jitter_ps"])


def search(corners: list[LoopParams], icp_scales, r1_scales, c1_scales, c2_added) -> list[tuple[float, dict, dict]]:
    """(margin, change, figures) of every filter change on the grid, best first."""
    rows = []
    for icp_scale in icp_scales:
        for r1_scale in r1_scales:
            for c1_scale in c1_scales:
                for c2 in c2_added:
                    change = {"icp_scale": icp_scale, "r1_scale": r1_scale, "c1_scale": c1_scale, "c2_added": c2}
                    figures = judged(corners, **change)
                    rows.append((margin(figures), change, figures))
    return sorted(rows, key=lambda row: -row[0])


def main(argv: list[str]) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python -m model.design",
                                     description="filter and pump changes judged over every corner's fitted loop")
    parser.add_argument("params", nargs="+", help="loop_params.json of each corner")
    parser.add_argument("--flat-pump", action="store_true",
                        help="take the pump's gain near lock equal to its steady current")
    parser.add_argument("--by-band", type=int, default=0, metavar="GROUPS",
                        help="set the pump current from the band code, in GROUPS groups of codes")
    parser.add_argument("--show", type=int, default=8)
    args = parser.parse_args(argv)
    corners = [LoopParams.from_json(path) for path in args.params]
    if args.flat_pump:
        corners = [replace(p, icp_lock_ratio=[]) for p in corners]
    if args.by_band:
        table = pump_current_by_band(corners, groups=args.by_band)
        corners = [replace(p, icp_by_band=table) for p in corners]
    print(f"design: {len(corners)} corners ({', '.join(p.corner for p in corners)})"
          + (", pump gain near lock taken as its steady current" if args.flat_pump else "")
          + (f", pump current from the band code in {args.by_band} groups" if args.by_band else ""), flush=True)
    if args.by_band:
        print("pump current by band code (uA): " + ", ".join(f"{b} {i * 1e6:.0f}" for b, i in sorted(table.items())),
              flush=True)
    now = judged(corners)
    print("as fitted: " + ", ".join(f"{k} {v:.3g}" for k, v in now.items()), flush=True)
    rows = search(corners, [0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0], [0.5, 0.75, 1.0, 1.5, 2.0],
                  [0.5, 1.0, 2.0], [0.0, 1e-12])
    met = sum(row[0] >= 1 for row in rows)
    print(f"{len(rows)} changes judged, {met} meet bandwidth, phase margin and jitter at every corner", flush=True)
    for score, change, figures in rows[:args.show]:
        print(f"margin {score:.3f}: Icp x{change['icp_scale']:g}, R x{change['r1_scale']:g}, "
              f"C1 x{change['c1_scale']:g}, C2 +{change['c2_added'] * 1e12:g} pF: "
              + ", ".join(f"{k} {v:.3g}" for k, v in figures.items()), flush=True)
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:]))
