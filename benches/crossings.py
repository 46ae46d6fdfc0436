"""Block benches at the crossings"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import csv
import hashlib
import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import osc  # noqa: E402
import blk_bias  # noqa: E402
import blk_cp  # noqa: E402
import blk_dir  # noqa: E402
import blk_div  # noqa: E402
import blk_pfd  # noqa: E402
import blk_refdiv4  # noqa: E402
import blk_ring_start  # noqa: E402
import blk_tap  # noqa: E402
import blk_vwin  # noqa: E402
import monitor  # noqa: E402

CROSSINGS = ["ss_cold", "ff_hot", "ss_bcs", "ff_wcs"]
OUT = spice.ROOT / "build" / "crossings"

# ring points, the range's ends and a middle band for the launch
RING_BANDS = [0, 7, 15]
RING_VCTRLS = [0.35, 0.85]
RING_SETTLE_NS = 4.6
COLD_SETTLE_NS = 6.5
OP_TIMEOUT_S = 150
LONG_SETTLE_NS = 20.0
LONG_RUN_NS = 60.0
LAG_TOL_DEG = 5.0
SECTIONS_PER_PERIOD = 16
LAUNCH_MARGIN = 0.30

# limits of the corner rows, and the design's own targets where no row applies
RANGE_LOW_GHZ = 6.24
RANGE_HIGH_GHZ = 6.56
DUTY_PCT = (47.0, 53.0)
DUMMY_MATCH_PCT = 2.0
ICP_R_SPREAD_PCT = 5.0
CP_MISMATCH_PCT = 0.5
STATIC_PHASE_PS = 10.0
MONITOR_ERR_PS = 1.5
DIV_TOP_GHZ = 7.5
TSPC_FIRST_GHZ = 4.0
BIAS_START_MV = 5.0
ICP_UA = 360.0

# bench scripts recorded with the blocks' state
STATE_BENCHES = ["benches/blk_cp.py", "benches/blk_pfd.py", "benches/monitor.py"]


@dataclass
class Figure:
    name: str
    value: float
    limit: str = ""
    ok: bool | None = None


def check(name: str, value: float, low: float | None = None, high: float | None = None,
          row: str = "") -> Figure:
    """A figure judged against LOW and HIGH (either may be open)."""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        return Figure(name, value)
    ok = (low is None or value >= low) and (high is None or value <= high)
    return Figure(name, value, f"{text} ({row})" if row else text, ok)


def run_jobs(jobs: dict[str, tuple[str, list[str]]], base: Path, workers: int
             ) -> tuple[dict[str, dict[str, float]], dict[str, str]]:
    """Decks side by side; a failed run is kept as its error, not raised."""
    results: dict[str, dict[str, float]] = {}
    errors: dict[str, str] = {}
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(spice.run, deck, base / name, 3600, need): name
                   for name, (deck, need) in jobs.items()}
        for future in cf.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except spice.SimError as exc:
                errors[futures[future]] = str(exc).splitlines()[0][:300]
    return results, errors


def failed_runs(errors: dict[str, str]) -> list[Figure]:
    return [Figure(f"{name}.ran", 0.0, "runs", False) for name in sorted(errors)]


def bias_block(deck: str) -> str:
    """A designer deck with its ideal vbn feed replaced by the bias block."""
    if blk_tap.VBN not in deck:
        raise spice.SimError("the deck has no ideal vbn feed to replace")
    return deck.replace(blk_tap.VBN, "* bias block\nxbias vbn vmid vvar vref_lo vref_hi vdd 0 bias\n")


# ring

def ring_figures(points: dict[tuple[int, float], dict[str, float]]) -> dict[str, float]:
    """Range ends, launch direction and swing from the ring's points (band, vctrl)."""
    need = [(RING_BANDS[0], RING_VCTRLS[0]), (RING_BANDS[-1], RING_VCTRLS[-1])]
    missing = [p for p in need if p not in points]
    if missing:
        raise spice.SimError(f"ring points missing: {missing}")
    lags = [r["lag"] for r in points.values()]
    return {"f_low_ghz": points[need[0]]["f"], "f_high_ghz": points[need[1]]["f"],
            "forward_points": float(sum(osc.forward(lag) for lag in lags)),
            "points": float(len(lags)),
            "direction": 1.0 if all(osc.forward(lag) for lag in lags) else 0.0,
            "vpp_min_v": min(r["vpp"] for r in points.values()),
            "ring_ma_max": max(r["idd"] for r in points.values())}


def bench_ring(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    if context.get("op_held_on") == 0:
        print("  not run: the held ring has no operating point here", flush=True)
        return [Figure("op.ran", 0.0, "operating point", False)]
    jobs = {f"band{b:02d}": (osc.deck(corner, b, RING_VCTRLS, RING_SETTLE_NS), osc.need(len(RING_VCTRLS)))
            for b in RING_BANDS}
    return ring_points(jobs, base, context, workers, "ring")


def ring_points(jobs: dict[str, tuple[str, list[str]]], base: Path, context: dict, workers: int,
                key: str) -> list[Figure]:
    res, errors = run_jobs(jobs, base, workers)
    points = {}
    for b in RING_BANDS:
        if f"band{b:02d}" not in res:
            continue
        r = res[f"band{b:02d}"]
        for k, v in enumerate(RING_VCTRLS):
            points[(b, v)] = {q: r[f"{q}_{k}"] for q in ("f", "lag", "vpp", "idd")}
            print(f"  band {b} vctrl {v:.2f}: {points[(b, v)]['f']:.4f} GHz, lag "
                  f"{points[(b, v)]['lag']:.0f} deg, vpp {points[(b, v)]['vpp']:.3f} V", flush=True)
    out = failed_runs(errors)
    if errors:
        return out
    fig = ring_figures(points)

    # keep the osc bench's own start as the source of the frequencies when it ran
    if key == "ring" or "f_high_ghz" not in context:
        context["f_high_ghz"] = fig["f_high_ghz"]
        context["f_mid_ghz"] = sum(points[(RING_BANDS[1], v)]["f"] for v in RING_VCTRLS) / len(RING_VCTRLS)
    (base / "context.json").write_text(json.dumps(context))
    return out + [check("f_low_ghz", fig["f_low_ghz"], high=RANGE_LOW_GHZ, row="range_low"),
                  check("f_high_ghz", fig["f_high_ghz"], low=RANGE_HIGH_GHZ, row="range_high"),
                  check("direction", fig["direction"], low=1, row="forward at every point"),
                  Figure("forward_points", fig["forward_points"]), Figure("points", fig["points"]),
                  Figure("vpp_min_v", fig["vpp_min_v"]), Figure("ring_ma_max", fig["ring_ma_max"])]


def op_deck(text: str) -> str:
    """An osc bench deck cut to its operating point."""
    return text[:text.index(".control")] + '.control\nop\nlet done = 1\necho "RESULT op_done $&done"\n.endc\n.end\n'


def cold_deck(text: str) -> str:
    """An osc bench deck with the ring held off at the operating point and started once."""
    old = text[text.index("ven ring_en_src"):text.index("\nren ")]
    return text.replace(old, f"ven ring_en_src 0 pwl(0 0 {osc.T_EN_NS - osc.T_EDGE_NS}n 0 {osc.T_EN_NS}n {{vdd}})")


def bench_ring_op(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    jobs = {"held_on": op_deck(osc.deck(corner, RING_BANDS[1], RING_VCTRLS[:1])),
            "held_off": op_deck(cold_deck(osc.deck(corner, RING_BANDS[1], RING_VCTRLS[:1])))}
    out = []

    # Bound each run, because a failed operating point falls back to a transient that never ends.
    for name, deck in jobs.items():
        try:
            spice.run(deck, base / name, OP_TIMEOUT_S, need=["op_done"])
            found = 1.0
        except spice.SimError as exc:
            print(f"  {name}: {str(exc).splitlines()[0][:200]}", flush=True)
            found = 0.0
        context[f"op_{name}"] = found
        out.append(check(f"{name}.op_found", found, low=1, row="operating point"))
    (base / "context.json").write_text(json.dumps(context))
    return out


def bench_ring_cold(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    jobs = {f"band{b:02d}": (cold_deck(osc.deck(corner, b, RING_VCTRLS, COLD_SETTLE_NS)),
                             osc.need(len(RING_VCTRLS))) for b in RING_BANDS}
    return ring_points(jobs, base, context, workers, "ring_cold")


def bench_ring_settle(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    """The lowest band, run long, to see which wave it settles into."""
    start = cold_deck if context.get("op_held_on") == 0 else (lambda text: text)
    jobs = {f"v{v:.2f}": (start(osc.deck(corner, RING_BANDS[0], [v], LONG_SETTLE_NS)), osc.need(1))
            for v in RING_VCTRLS}
    res, errors = run_jobs(jobs, base, workers)
    out = failed_runs(errors)
    for v in RING_VCTRLS:
        r = res.get(f"v{v:.2f}")
        if r is None:
            continue
        print(f"  band {RING_BANDS[0]} vctrl {v:.2f} after {LONG_SETTLE_NS:g} ns: {r['f_0']:.4f} GHz, "
              f"lag {r['lag_0']:.0f} deg, vpp {r['vpp_0']:.3f} V", flush=True)
        out += [Figure(f"v{v:.2f}.f_ghz", r["f_0"]), Figure(f"v{v:.2f}.vpp_v", r["vpp_0"]),
                check(f"v{v:.2f}.lag_deg", r["lag_0"], 90 - LAG_TOL_DEG, 90 + LAG_TOL_DEG, "a settled forward wave")]
    return out


def lag_series(t, d0, d4):
    """Each cycle of cell 0's differential rise: its start, frequency and the lag of cell 4 in degrees."""
    def rises(y):
        k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])

    r0, r4 = rises(d0), rises(d4)
    if len(r0) < 3 or len(r4) < 2:
        raise spice.SimError(f"too few edges for a lag ({len(r0)} and {len(r4)})")
    out = []
    for a, b in zip(r0, r0[1:]):
        later = r4[r4 > a]
        if len(later):
            out.append((a, 1 / (b - a), 360 * ((later[0] - a) / (b - a) % 1)))
    return np.array(out)


def settled_since(series, tol_deg: float) -> float:
    """Start of the first cycle after the last one whose lag lies outside 90 +- TOL_DEG."""
    outside = [k for k, (_, _, lag) in enumerate(series) if abs(lag - 90) > tol_deg]
    if not outside:
        return float(series[0][0])
    if outside[-1] + 1 >= len(series):
        raise spice.SimError("the lag never settles within the run")
    return float(series[outside[-1] + 1][0])


def bench_ring_long(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    """The lowest band at the window's low end, run long: its settled frequency and wave."""
    start = cold_deck if context.get("op_held_on") == 0 else (lambda text: text)
    band, vctrl = RING_BANDS[0], RING_VCTRLS[0]
    text = start(osc.deck(corner, band, [vctrl], LONG_RUN_NS, wave=True))
    text = text.replace("wrdata wave0.dat", "set wr_singlescale\nset wr_vecnames\nwrdata wave0.dat")
    res, errors = run_jobs({"b00_0.35": (text, osc.need(1))}, base, workers)
    if errors:
        return failed_runs(errors)
    try:
        wave = blk_div.read_waves(base / "b00_0.35" / "wave0.dat")
        series = lag_series(wave["time"], wave["v(t0p)"] - wave["v(t0n)"], wave["v(t4p)"] - wave["v(t4n)"])
        since = settled_since(series, LAG_TOL_DEG)
    except (spice.SimError, blk_div.spice.SimError) as exc:
        print(f"  ring_long: {exc}", flush=True)
        return [Figure("lag.read", 0.0, "a settled lag", False)]
    r = res["b00_0.35"]
    print(f"  band {band} vctrl {vctrl:.2f} after {LONG_RUN_NS:g} ns: {r['f_0']:.4f} GHz, lag {r['lag_0']:.0f} deg, "
          f"forward within {LAG_TOL_DEG:g} deg from {since * 1e9:.1f} ns", flush=True)
    return [check("f_low_ghz", r["f_0"], high=RANGE_LOW_GHZ, row="range_low"),
            check("lag_deg", r["lag_0"], 90 - LAG_TOL_DEG, 90 + LAG_TOL_DEG, "a settled forward wave"),
            Figure("settled_ns", since * 1e9), Figure("vpp_v", r["vpp_0"])]


def bench_ring_start(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    need = [f"kick{k}_ps" for k in range(8)] + ["lead_ps", "latency_ps", "gate0_peak", "gate0_ps"]
    blocks = blk_ring_start.blocks_with(blk_ring_start.scaled_start(), base / "nominal", ["rtwo_ring"])
    res, errors = run_jobs({"nominal": (blk_ring_start.deck(corner, blocks), need)}, base, workers)
    if errors:
        return failed_runs(errors)
    r = res["nominal"]
    times = [r[f"kick{k}_ps"] for k in range(8)]
    steps = [b - a for a, b in zip(times, times[1:])]
    mean = sum(steps) / len(steps)
    out = [Figure("step_mean_ps", mean), Figure("step_spread_ps", max(steps) - min(steps)),
           Figure("gate0_peak_v", r["gate0_peak"]), Figure("kick_width_ps", r["gate0_ps"])]

    # judge the steps against the section delay of the ring's middle band
    if "f_mid_ghz" in context:
        section_ps = 1e3 / (SECTIONS_PER_PERIOD * context["f_mid_ghz"])
        out.append(Figure("section_ps", section_ps))
        out.append(check("step_over_section", mean / section_ps, 1 - LAUNCH_MARGIN, 1 + LAUNCH_MARGIN,
                         "launch margin run"))
    return out


# tap buffer and samplers

def bench_tap_buf(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    jobs = {"buf": (bias_block(blk_tap.deck(corner, "tap_buf")),
                    ["idd_ma", "cin_ls_ff", "swing_mv", "delay_ps", "duty_pct"]),
            "dummy": (bias_block(blk_tap.deck(corner, "tap_dummy")), ["idd_ma", "cin_ls_ff"])}
    res, errors = run_jobs(jobs, base, workers)
    if errors:
        return failed_runs(errors)
    buf, dummy = res["buf"], res["dummy"]
    match = 100 * (dummy["cin_ls_ff"] / buf["cin_ls_ff"] - 1)
    return [Figure("swing_mv", buf["swing_mv"]), Figure("delay_ps", buf["delay_ps"]),
            check("duty_pct", buf["duty_pct"], *DUTY_PCT, row="duty rows, sine drive"),
            Figure("idd_ma", buf["idd_ma"]), Figure("cin_ff", buf["cin_ls_ff"]),
            check("dummy_match_pct", match, -DUMMY_MATCH_PCT, DUMMY_MATCH_PCT, "equal cell load")]


def bench_dir_sampler(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    need = ["qa_v", "qb_v", "qa_ripple", "idd_ma", "cclk_ff", "cd_ff"]
    cases = [(lag, f) for lag in (90, -90) for f in (5.5e9, 6.4e9, 7.5e9)]
    jobs = {f"lag{lag}_{f / 1e9:.1f}": (bias_block(blk_dir.deck(corner, lag, f)), need) for lag, f in cases}
    res, errors = run_jobs(jobs, base, workers)
    right = 0
    for name, r in sorted(res.items()):
        forward = "lag-" not in name
        high, low = (r["qa_v"], r["qb_v"]) if forward else (r["qb_v"], r["qa_v"])
        ok = high > 0.9 * corner.vdd and low < 0.1 * corner.vdd
        right += ok
        print(f"  {name}: qa {r['qa_v']:.3f} V, qb {r['qb_v']:.3f} V, {'right' if ok else 'WRONG'}", flush=True)
    return failed_runs(errors) + [check("right", right, low=len(cases), row=f"all {len(cases)} cases")]


# divider

def bench_divider(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    out = []
    f_top = context.get("f_high_ghz")
    if f_top is None:
        out.append(Figure("ring_f_high.ran", 0.0, "the ring's top frequency", False))
    points = [("div2", g) for g in ([f_top] if f_top else []) + [DIV_TOP_GHZ]]
    points += [("div32", f_top or DIV_TOP_GHZ), ("tspc", TSPC_FIRST_GHZ)]
    if f_top:
        points.append(("tspc", f_top / 2))
    jobs = {}
    for kind, ghz in points:
        make, _judge, *need = blk_div.KINDS[kind]
        jobs[f"{kind}_{ghz:.3f}"] = (make(corner, ghz * 1e9), need)
    res, errors = run_jobs(jobs, base, workers)
    out += failed_runs(errors)
    for name in sorted(res):
        kind, ghz = name.split("_")
        judge = blk_div.KINDS[kind][1]
        try:
            r = judge(blk_div.read_waves(base / name / "wave.dat"), float(ghz) * 1e9, corner.vdd)
        except (spice.SimError, blk_div.spice.SimError) as exc:
            print(f"  {name}: {exc}", flush=True)
            out.append(Figure(f"{name}.read", 0.0, "readable waveform", False))
            continue
        print(f"  {name} GHz: " + ", ".join(f"{k} {v:.4g}" for k, v in sorted(r.items())), flush=True)
        out.append(check(f"{name}.divides", r["divides"], low=1, row="divides"))
        if kind == "div2":
            out.append(check(f"{name}.divides_cmos", r["divides_cmos"], low=1, row="cml2cmos follows"))
            out.append(Figure(f"{name}.swing_mv", r["swing_mv"]))
            out.append(Figure(f"{name}.idd_ma", res[name]["idd_ma"]))
        if "delay_ps" in r:
            out.append(Figure(f"{name}.delay_ps", r["delay_ps"]))
    return out


# bias, window, reference divider

def bench_bias(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    hdr, blk = spice.header(corner), spice.blocks()
    jobs = {"dc": (blk_bias.DECK.format(hdr=hdr, blocks=blk), blk_bias.NEED),
            "start": (blk_bias.START.format(hdr=hdr, blocks=blk), ["vbn_start", "ibias"])}

    # run the typical corner beside it for the spread of Icp R
    typical = spice.limits_corner("tt")
    jobs["tt_dc"] = (blk_bias.DECK.format(hdr=spice.header(typical), blocks=blk), blk_bias.NEED)
    res, errors = run_jobs(jobs, base, workers)
    if errors:
        return failed_runs(errors)
    dc, start = res["dc"], res["start"]
    spread = 100 * (dc["icp_r"] / res["tt_dc"]["icp_r"] - 1)
    return [Figure("vbn_v", dc["vbn"]), Figure("vmid_v", dc["vmid"]), Figure("vvar_v", dc["vvar"]),
            Figure("vref_lo_v", dc["vref_lo"]), Figure("vref_hi_v", dc["vref_hi"]),
            Figure("iunit_ua", dc["iunit_vds03"] * 1e6),
            check("start_offset_mv", abs(start["vbn_start"] - dc["vbn"]) * 1e3, high=BIAS_START_MV,
                  row="starts to its DC point"),
            check("icp_r_vs_tt_pct", spread, -ICP_R_SPREAD_PCT, ICP_R_SPREAD_PCT, "Icp R spread of the plan")]


def bench_vwin(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    deck = blk_vwin.DECK.format(hdr=spice.header(corner), blk=spice.blocks(), vh=corner.vdd / 2)
    res, errors = run_jobs({"ramp": (deck, blk_vwin.NEED + ["off_lo_mv", "off_hi_mv"])}, base, workers)
    if errors:
        return failed_runs(errors)
    r = res["ramp"]
    return [Figure("vlo_rising_v", r["vlo_rising"]), Figure("vlo_falling_v", r["vlo_falling"]),
            Figure("vhi_rising_v", r["vhi_rising"]), Figure("vhi_falling_v", r["vhi_falling"]),
            Figure("off_lo_mv", r["off_lo_mv"]), Figure("off_hi_mv", r["off_hi_mv"]),
            Figure("i_ua", r["i_vwin_ua"])]


def bench_refdiv4(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    tref = 1 / blk_refdiv4.FREF
    deck = blk_refdiv4.DECK.format(hdr=spice.header(corner), blk=spice.blocks(stdcells=True),
                                   th=tref / 2 - 50e-12, tref=tref, vh=corner.vdd / 2, vdd_num=corner.vdd)
    res, errors = run_jobs({"ref205": (deck, ["clk_q_in_reset", "period_ns", "duty_pct", "power_uw"])},
                           base, workers)
    if errors:
        return failed_runs(errors)
    r = res["ref205"]
    expected = 4e9 / blk_refdiv4.FREF
    return [check("period_ns", r["period_ns"], 0.99 * expected, 1.01 * expected, "four reference periods"),
            check("clk_q_in_reset_v", r["clk_q_in_reset"], high=0.1 * corner.vdd, row="low in reset"),
            Figure("duty_pct", r["duty_pct"]), Figure("power_uw", r["power_uw"])]


# pump

def ip_state(names: list[str]) -> str:
    """The working tree's state of the named files: git's summary and a hash of each."""
    diff = subprocess.run(["git", "diff", "--stat", "--", *names], cwd=spice.ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout.strip()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                          stdout=subprocess.PIPE, text=True).stdout.strip()
    lines = [f"HEAD {head}", diff or "no change against HEAD"]
    for name in names:
        path = spice.ROOT / name
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.exists() else "missing"
        lines.append(f"{name} {digest}")
    return "\n".join(lines) + "\n"


def bench_cp(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    hdr, blk = spice.header(corner), spice.blocks()
    vctrls = [0.35, 0.60, 0.85]
    jobs = {f"v{int(round(v * 1000))}": (blk_cp.deck(hdr, blk, v), ["iup", "idn", "mism_pct", "mism_dc_pct",
                                                                   "q_ovl_fc"]) for v in vctrls}
    res, errors = run_jobs(jobs, base, workers)
    out = failed_runs(errors)
    for v in vctrls:
        r = res.get(f"v{int(round(v * 1000))}")
        if r is None:
            continue
        context[f"icp_ua_{v:.2f}"] = (r["iup"] + r["idn"]) / 2 * 1e6
        out += [Figure(f"v{v:.2f}.iup_ua", r["iup"] * 1e6), Figure(f"v{v:.2f}.idn_ua", r["idn"] * 1e6),
                Figure(f"v{v:.2f}.mism_pct", r["mism_pct"]),
                check(f"v{v:.2f}.mism_dc_pct", r["mism_dc_pct"], -CP_MISMATCH_PCT, CP_MISMATCH_PCT,
                      "pump mismatch of the plan"),
                Figure(f"v{v:.2f}.q_ovl_fc", r["q_ovl_fc"])]
    return out


def bench_pfd(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    jobs = {f"d{d}_v{int(v * 100)}": (blk_pfd.deck(corner, d, v), blk_pfd.NEED) for d, v in blk_pfd.CASES}
    res, errors = run_jobs(jobs, base, workers)
    out = failed_runs(errors)
    for d, v in blk_pfd.CASES:
        r = res.get(f"d{d}_v{int(v * 100)}")
        if r is None:
            continue
        tag = f"d{d}_v{v:.2f}"
        out += [Figure(f"{tag}.overlap_ps", min(r["w_up_ps"], r["w_dn_ps"])),
                Figure(f"{tag}.q_cycle_fc", r["q_cycle_fc"])]

        # turn the locked cycle's net charge into the phase error the loop would hold
        if d == 0:
            icp = context.get(f"icp_ua_{v:.2f}", ICP_UA)
            out.append(check(f"{tag}.phase_est_ps", r["q_cycle_fc"] / icp * 1e3, -STATIC_PHASE_PS,
                             STATIC_PHASE_PS, "static_phase_error, estimate"))
    return out


# monitor

def bench_monitor(corner: spice.Corner, base: Path, context: dict, workers: int) -> list[Figure]:
    need = ([key for key in monitor.RAW if not key.startswith("code")]
            + [f"{kind}{chop}_{bit}" for kind in "qt" for chop in (0, 1) for bit in range(monitor.BITS)])
    jobs = {case: (monitor.deck(corner, case, f"{monitor.EDGE_PS:g}"), need) for case in monitor.CASES}
    res, errors = run_jobs(jobs, base, workers)
    if errors:
        return failed_runs(errors)
    try:
        for case in monitor.CASES:
            res[case]["code0"], res[case]["code1"] = monitor.phase_codes(res[case], corner.vdd)
            print(f"  {case}: codes {res[case]['code0']} and {res[case]['code1']}", flush=True)
        read = monitor.readings(res)
    except spice.SimError as exc:
        print(f"  monitor: {exc}", flush=True)
        return [Figure("codes.read", 0.0, "both phases decided", False)]
    out = [check("read_err_ps", read["read_err_ps"], high=MONITOR_ERR_PS, row="monitor_accuracy"),
           Figure("reading_lag90_ps", read["reading_lag90_ps"]), Figure("reading_lag0_ps", read["reading_lag0_ps"])]
    try:
        gain = monitor.gains(res, corner.vdd)
        out += [Figure("gain_mv_per_ps", gain["gain_mv_per_ps"]), Figure("gain_error_pct", gain["gain_error_pct"]),
                Figure("power_mw", gain["power_mw"])]
    except spice.SimError as exc:
        print(f"  monitor gain: {exc}", flush=True)
    return out


# Run the ring first, because the divider and the launch take its frequencies.
BENCHES = {"ring_op": bench_ring_op, "ring": bench_ring, "ring_cold": bench_ring_cold,
           "ring_settle": bench_ring_settle, "ring_long": bench_ring_long, "ring_start": bench_ring_start, "tap_buf": bench_tap_buf,
           "divider": bench_divider, "bias": bench_bias, "vwin": bench_vwin, "dir_sampler": bench_dir_sampler,
           "refdiv4": bench_refdiv4, "cp": bench_cp, "pfd": bench_pfd, "monitor": bench_monitor}


def verdict(figures: list[Figure]) -> str:
    judged = [f.ok for f in figures if f.ok is not None]
    if not judged:
        return "ran"
    return "works" if all(judged) else "misses"


def main() -> int:
    ap = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    ap.add_argument("--crossing", nargs="*", default=CROSSINGS)
    ap.add_argument("--bench", nargs="*", default=list(BENCHES))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("BENCH_JOBS", "2")))
    args = ap.parse_args()
    unknown = [b for b in args.bench if b not in BENCHES]
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    record = OUT / "results.csv"
    new = not record.exists() or record.stat().st_size == 0
    bad = 0

    # run every bench at every crossing, in the table's order
    with open(record, "a", newline="") as fh:
        writer = csv.writer(fh)
        if new:
            writer.writerow(["crossing", "bench", "figure", "value", "limit", "state", "folder", "cpu_s"])
        for name in args.crossing:
            corner = spice.limits_corner(name)

            # take the ring's frequencies from earlier runs, which this one may add to
            context: dict = {}
            for bench in ("ring_op", "ring_cold", "ring"):
                saved = OUT / name / bench / "context.json"
                if saved.exists():
                    context.update(json.loads(saved.read_text()))
            for bench in args.bench:
                base = OUT / name / bench
                base.mkdir(parents=True, exist_ok=True)
                (base / "ip_state.txt").write_text(ip_state(sorted(f"ip/{p.name}" for p in spice.IP.glob("*.sp"))
                                                            + STATE_BENCHES))
                print(f"crossings: {bench} at {name} ({corner.process}, {corner.vdd} V, {corner.temp} C, "
                      f"{corner.res} passives)", flush=True)
                before = os.times()
                try:
                    figures = BENCHES[bench](corner, base, context, args.jobs)
                except spice.SimError as exc:
                    print(f"  {bench}: {exc}", flush=True)
                    figures = [Figure("ran", 0.0, "runs", False)]
                after = os.times()
                cpu = after.children_user + after.children_system - before.children_user - before.children_system
                for f in figures:
                    spice.emit(f"{name}.{bench}.{f.name}", f.value)
                    state = "" if f.ok is None else ("met" if f.ok else "MISSED")
                    if f.ok is False:
                        print(f"  {name} {bench} {f.name} = {f.value:.4g} misses {f.limit}", flush=True)
                    writer.writerow([name, bench, f.name, f"{f.value:.6g}", f.limit, state,
                                     str(base.relative_to(spice.ROOT)), f"{cpu:.0f}"])
                fh.flush()
                bad += verdict(figures) == "misses"
                print(f"crossings: {bench} at {name} {verdict(figures)}, {cpu:.0f} s of ngspice CPU", flush=True)
    print(f"crossings: {bad} bench runs miss or failed; figures in {record.relative_to(spice.ROOT)}", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
