"""Oscillator bench"""
from __future__ import annotations

import argparse
import csv
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "sizing"))
import spice  # noqa: E402

BANDS = list(range(16))
# the sweep's points inside the window, and one either side of it
SWEEP_INSIDE = [0.45, 0.60, 0.75]
SWEEP_OUTSIDE = (0.30, 0.90)
T_OFF_NS = 0.05
T_EN_NS = 0.65
T_SETTLE_NS = 3.6
# Read the bands later at ss, because the ring needs 8 to 9 ns to reach its full swing with ss devices.
SETTLE_NS = {"ss": 9.5}
N_CYC = 6
T_STEP_PS = 2.8
# Read 3 cycles in the CI run once the frequency has settled within 0.02 % (about 2.6 ns after
# ring_en at tt and ff_hot, 8.6 ns at ss), at a 4 ps step. Against the sweep's 2.8 ps the step
# lowers every frequency by 0.05 to 0.1 %, far inside the range, overlap and sizing margins.
CI_STEP_PS = 4.0
CI_SETTLE_NS = {"ss": 8.6}
CI_SETTLE_DEFAULT_NS = 2.8
CI_CYCLES = 3
C_DIST_F = 100e-15
C_PORTS_F = 20e-15
R_EN_OHM = 200
T_EDGE_NS = 0.03
POWER_BAND = 8
POWER_VCTRL = 0.60
# Find the operating point by source stepping alone. Newton from the initial guess fails on the
# balanced ring after 100 iterations and gmin stepping then takes 286 more, while source stepping
# reaches the same balanced point (within 2 uV at tt, band 8) in 193.
OP_OPTIONS = ".options noopiter gminsteps=0"


def deck(corner: spice.Corner, band: int, vctrls: list[float], t_settle_ns: float = T_SETTLE_NS,
         n_cyc: int = N_CYC, extra: str = "", wave: bool = False, blocks: str | None = None,
         alt: int = 0, step_ps: float = T_STEP_PS, end_early: bool = False) -> str:
    """One band, one transient a control voltage, figures f_K lag_K vpp_K vcm_K idd_K idb_K.
    END_EARLY ends each transient once its cycles are read, with two stops a control voltage."""
    t_stop = T_EN_NS + t_settle_ns + (n_cyc + 2) / 5.8

    # Give a run that ends on its counted stop two more cycles of room, because with 3 cycles read
    # at 6 GHz the stop can fall past the stop time (band 4 at ff, 0.8925 V), and the run then
    # ends with one stop fewer.
    if end_early:
        t_stop += 2 / 5.8
    bits = "\n".join(f"vbd{k} bd{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(4))

    # one transient a control voltage
    ctl = [".control", "save v(t0p) v(t0n) v(t4p) v(t4n) i(vddr) i(vddb)"]
    td = f"{(T_EN_NS + t_settle_ns) * 1e-9:.4g}"
    for k, v in enumerate(vctrls):
        ctl += [f"alter vctl dc = {v}"]
        if end_early:
            ctl += ["delete all", f"stop after {int((T_EN_NS + t_settle_ns) * 1e3 / step_ps)}"]
        ctl += [f"tran {step_ps}p {t_stop:.4g}n 0 {step_ps}p"]

        # pause near the read, then run on a tenth of a cycle past the last crossing read
        # The cycle before the pause gives the period (ring periods of 0.12 to 0.23 ns). Both stops
        # count time points. A stop at a time would put a breakpoint in the run, and the
        # short steps after it move a band's reading by up to 0.03 %. The points left are counted
        # at the mean step of the last 100 with 5 % to spare, since the step control shortens some
        # steps below the largest. The first crossing read is placed a cycle late when it falls
        # within a tenth of a cycle of the read's start.
        if end_early:
            ctl += ["let d0 = v(t0p) - v(t0n)",
                    "meas tran tlast when d0=0 rise=last",
                    "let tback = tlast - 0.23e-9",
                    "meas tran tprev when d0=0 rise=1 td=$&tback",
                    "let pcyc = tlast - tprev",
                    "let npause = length(time)",
                    f"let tlate = tlast + (floor(({td} - tlast) / pcyc + 0.1) + {n_cyc + 1}) * pcyc",
                    "let tstep = (time[npause - 1] - time[npause - 101]) / 100",
                    "let nend = npause + floor(1.05 * (tlate + 0.1 * pcyc - time[npause - 1]) / tstep) + 3",
                    "delete all", "stop after $&nend", "resume"]
        ctl += ["let d0 = v(t0p) - v(t0n)", "let d4 = v(t4p) - v(t4n)",
                f"meas tran ta when d0=0 rise=1 td={td}",
                f"meas tran tb when d0=0 rise={n_cyc + 1} td={td}",
                f"let per = (tb - ta) / {n_cyc}",
                "let f_ghz = 1e-9 / per",
                "meas tran t4 when d4=0 rise=1 td=$&ta",
                "let lag = 360 * (t4 - ta) / per",
                "meas tran vmax max v(t0p) from=$&ta to=$&tb",
                "meas tran vmin min v(t0p) from=$&ta to=$&tb",
                "meas tran vcm avg v(t0p) from=$&ta to=$&tb",
                "meas tran iddr avg i(vddr) from=$&ta to=$&tb",
                "meas tran iddb avg i(vddb) from=$&ta to=$&tb",
                "let vpp = vmax - vmin",
                "let idd_ma = -1000 * iddr",
                "let idb_ma = -1000 * iddb",
                f"echo \"RESULT f_{k} $&f_ghz\"", f"echo \"RESULT lag_{k} $&lag\"",
                f"echo \"RESULT vpp_{k} $&vpp\"", f"echo \"RESULT vcm_{k} $&vcm\"",
                f"echo \"RESULT idd_{k} $&idd_ma\"", f"echo \"RESULT idb_{k} $&idb_ma\""]
        if wave:
            ctl += [f"wrdata wave{k}.dat v(t0p) v(t0n) v(t4p) v(t4n)"]
        ctl += ["destroy all"]
    ctl += [".endc"]
    loads = "\n".join(f"cl{n} o{n} 0 {C_DIST_F + C_PORTS_F:.3g}"
                      for n in ["0p", "0n", "180p", "180n", "90p", "90n", "270p", "270n"])
    return f"""* osc bench, rotary ring, band {band}, corner {corner.name}
{spice.header(corner)}{blocks or spice.blocks(['rtwo_ring'])}
.options method=trap

* supplies, ring and buffers apart
vddr vddr 0 {{vdd}}
vddb vddb 0 {{vdd}}
{bits}
vctl vctrl 0 0.6
valt alt 0 {alt * corner.vdd}

* ring_en is high at the operating point, so the ring is biased and balanced, then low for
* 0.4 ns, then its rising edge starts the ring
ven ring_en_src 0 pwl(0 {{vdd}} {T_OFF_NS}n {{vdd}} {T_OFF_NS + T_EDGE_NS}n 0 {T_EN_NS - T_EDGE_NS}n 0 {T_EN_NS}n {{vdd}})
ren ring_en_src ring_en {R_EN_OHM}

* bias
xbias vbn vmid vvar vref_lo vref_hi vddb 0 bias

* ring and its four buffers
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en alt vbn vddr 0 rtwo_ring
xb0   t0p t0n o0p   o0n   vbn vddb 0 tap_buf
xb180 t0n t0p o180p o180n vbn vddb 0 tap_buf
xb90  t4p t4n o90p  o90n  vbn vddb 0 tap_buf
xb270 t4n t4p o270p o270n vbn vddb 0 tap_buf

* distribution load and stated divider, XOR and sampler ports on each output side
{loads}
{extra}
{chr(10).join(ctl)}
.end
"""


def window(corner: spice.Corner) -> tuple[float, float]:
    """vref_lo and vref_hi at the corner's supply, where range and overlap are judged."""
    low, _, high = spice.window(corner.vdd)
    return low, high


def ci_vctrls(corner: spice.Corner) -> list[float]:
    return list(window(corner))


def sweep_vctrls(corner: spice.Corner) -> list[float]:
    low, high = window(corner)
    return [SWEEP_OUTSIDE[0], low, *SWEEP_INSIDE, high, SWEEP_OUTSIDE[1]]


def need(n: int) -> list[str]:
    return [f"{q}_{k}" for k in range(n) for q in ("f", "lag", "vpp", "vcm", "idd", "idb")]


def vctrl_for(f_target_hz: float, band: int, corner: spice.Corner | None = None,
              folder: Path | None = None, iters: int = 2) -> float:
    """Control voltage that puts BAND at F_TARGET_HZ, by secant steps of short runs."""
    corner = corner or spice.corner_from_env()
    folder = Path(folder or spice.work_dir("osc") / "vctrl_for")
    settle = SETTLE_NS.get(corner.process, T_SETTLE_NS)
    pts = []
    for v in window(corner):
        r = spice.run(deck(corner, band, [v], settle, 6), folder / f"v{v:.3f}", need=need(1))
        pts.append((v, r["f_0"] * 1e9))
    for i in range(iters):
        (v0, f0), (v1, f1) = pts[-2], pts[-1]
        v = min(max(v1 + (f_target_hz - f1) * (v1 - v0) / (f1 - f0), 0.2), 1.0)
        r = spice.run(deck(corner, band, [v], settle, 6), folder / f"it{i}", need=need(1))
        pts.append((v, r["f_0"] * 1e9))
    return pts[-1][0]


def span(fs: dict[float, float], edges: tuple[float, float]) -> tuple[float, float]:
    """A band's frequency span over the points inside the window EDGES."""
    inside = [f for v, f in fs.items() if edges[0] - 1e-9 <= v <= edges[1] + 1e-9]
    if len(inside) < 2 or min(fs) > edges[0] + 1e-9 or max(fs) < edges[1] - 1e-9:
        raise ValueError(f"a band needs points at both ends of the window, has {sorted(fs)}")
    return min(inside), max(inside)


def forward(lag_deg: float) -> bool:
    """Cell 4 lags cell 0 by 90 degrees when the wave runs forward, by 270 when backward."""
    return 45 < lag_deg < 135


def figures(f: dict[int, dict[float, float]], lags: list[float], predicted: dict,
            edges: tuple[float, float]) -> dict[str, float]:
    """The bench's figures from every band's frequencies, the lags and the predictions, with
    range, overlap and Kvco judged over the window EDGES (vref_lo, vref_hi)."""
    bands = sorted(f)
    overlaps = []
    for b in bands[:-1]:
        lo0, hi0 = span(f[b], edges)
        lo1, hi1 = span(f[b + 1], edges)
        overlaps.append(100 * (min(hi0, hi1) - max(lo0, lo1)) / min(hi0 - lo0, hi1 - lo1))
    kv = []
    for b in bands:
        vin = sorted(v for v in f[b] if edges[0] - 1e-9 <= v <= edges[1] + 1e-9)
        kv += [(f[b][v1] - f[b][v0]) / (v1 - v0) * 1e3 for v0, v1 in zip(vin, vin[1:])]
    errs = [abs(predicted[b][v] - f[b][v]) / f[b][v] * 100 for b in bands for v in f[b]]
    return dict(f_low_ghz=f[bands[0]][edges[0]], f_high_ghz=f[bands[-1]][edges[1]],
                overlap_min_pct=min(overlaps), sizing_err_pct=max(errs),
                kvco_min_mhz_per_v=min(kv), kvco_max_mhz_per_v=max(kv),
                direction=1 if lags and all(forward(lg) for lg in lags) else 0)


def ring_power_mw(idd_ma: dict[float, float], vdd: float, vctrl: float = POWER_VCTRL) -> float:
    """The ring's own supply power at VCTRL from one band's ring currents (mA by control voltage):
    the run at VCTRL, else a straight line between the nearest runs either side."""
    points = sorted(idd_ma.items())
    if not all(0 < i < float("inf") for _, i in points) or not vdd > 0:
        raise ValueError(f"ring currents {points} or supply {vdd} V are not all positive numbers")
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= vctrl <= v1:
            return vdd * (i0 + (i1 - i0) * (vctrl - v0) / (v1 - v0))
    if points and points[-1][0] == vctrl:
        return vdd * points[-1][1]
    raise ValueError(f"no ring run at or either side of {vctrl} V (runs at {[v for v, _ in points]})")


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--sweep", action="store_true", help="seven control voltages a band")
    args = ap.parse_args()
    corner = spice.corner_from_env()
    edges = window(corner)
    vctrls = sweep_vctrls(corner) if args.sweep else ci_vctrls(corner)
    base = spice.work_dir("osc-sweep" if args.sweep else "osc")
    base.mkdir(parents=True, exist_ok=True)
    if args.sweep:
        settle, cycles, step = SETTLE_NS.get(corner.process, T_SETTLE_NS), N_CYC, T_STEP_PS
        options, end_early, stops = "", False, 0
    else:
        settle, cycles, step = CI_SETTLE_NS.get(corner.process, CI_SETTLE_DEFAULT_NS), CI_CYCLES, CI_STEP_PS
        options, end_early, stops = OP_OPTIONS, True, 2 * len(vctrls)

    # run every band
    print(f"osc {corner.name}: window {edges[0]:.4f}-{edges[1]:.4f} V at vdd {corner.vdd} V; "
          f"{len(BANDS)} bands at {', '.join(f'{v:.4g}' for v in vctrls)} V, read "
          f"{cycles} cycles from {settle} ns after ring_en at a {step} ps step", flush=True)
    jobs = {f"band{b:02d}": (deck(corner, b, vctrls, settle, cycles, extra=options, step_ps=step,
                                  end_early=end_early), need(len(vctrls)))
            for b in BANDS}
    t0, c0 = time.time(), os.times()
    try:
        res = spice.run_many(jobs, base, stops=stops)
    except spice.SimError as exc:
        print(f"osc: simulation failed: {exc}", file=sys.stderr)
        return 1
    c1 = os.times()
    cpu_s = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)

    # predictions
    try:
        from ring_sizing import predict_ghz
        predicted = {b: {v: predict_ghz(b, v, corner.name) for v in vctrls} for b in BANDS}
    except Exception as exc:
        print(f"osc: sizing script failed: {exc}", file=sys.stderr)
        return 1

    # table of every point
    f = {b: {v: res[f"band{b:02d}"][f"f_{k}"] for k, v in enumerate(vctrls)} for b in BANDS}
    lags = [res[f"band{b:02d}"][f"lag_{k}"] for b in BANDS for k in range(len(vctrls))]
    with open(base / "osc.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["band", "vctrl", "f_ghz", "predicted", "lag_deg", "vpp_v", "vcm_v",
                     "ring_ma", "buf_ma"])
        for b in BANDS:
            r = res[f"band{b:02d}"]
            for k, v in enumerate(vctrls):
                wr.writerow([b, v, f"{f[b][v]:.5f}", f"{predicted[b][v]:.5f}", f"{r[f'lag_{k}']:.1f}",
                             f"{r[f'vpp_{k}']:.3f}", f"{r[f'vcm_{k}']:.3f}", f"{r[f'idd_{k}']:.3f}",
                             f"{r[f'idb_{k}']:.3f}"])

    # report the run
    idd = [res[f"band{b:02d}"][f"idd_{k}"] for b in BANDS for k in range(len(vctrls))]
    backward = [(b, v) for b in BANDS for k, v in enumerate(vctrls)
                if not forward(res[f"band{b:02d}"][f"lag_{k}"])]
    print(f"osc {corner.name}: {len(jobs)} decks, {len(lags)} points, wall {time.time() - t0:.0f} s, "
          f"ngspice CPU {cpu_s:.0f} s; ring supply {min(idd):.2f}-{max(idd):.2f} mA "
          f"({min(idd) * corner.vdd:.1f}-{max(idd) * corner.vdd:.1f} mW); lag {min(lags):.0f}-"
          f"{max(lags):.0f} deg; backward at {backward or 'no point'}", flush=True)
    for name, value in figures(f, lags, predicted, edges).items():
        spice.emit(name, value)

    # report the ring's power at band 8 and 0.6 V
    # The CI run has no 0.6 V point, so band 8's ring supply is read on a straight line between its
    # runs at the window's edges (vctrl draws no DC current). The sweep takes its own 0.6 V run.
    r = res[f"band{POWER_BAND:02d}"]
    idd_band = {v: r[f"idd_{k}"] for k, v in enumerate(vctrls)}
    print(f"osc {corner.name}: ring supply of band {POWER_BAND}: "
          + ", ".join(f"{i:.3f} mA at {v:.4g} V" for v, i in idd_band.items()), flush=True)
    try:
        spice.emit("ring_mw", ring_power_mw(idd_band, corner.vdd))
    except ValueError as exc:
        print(f"osc: ring power not read: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
