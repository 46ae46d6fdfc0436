"""Model bench"""
from __future__ import annotations

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "sizing"))
sys.path.insert(0, str(HERE))
import model_decks as md  # noqa: E402
import spice  # noqa: E402

# Put the repository first, so that `model` is the loop model's package and not this script.
sys.path.insert(0, str(HERE.parent))

PN_OFFSETS = [10.0 ** (k / 2) for k in range(6, 19)]

# The divider's own noise has no run of its own yet: the reference's floor stands in for it, and
# the bench says so when it prints the divider's share of the jitter.
DIVIDER_PN_DBCHZ = -150.0


def progress(text: str) -> None:
    print(f"# model: {text}", flush=True)


def cpu_seconds() -> float:
    t = os.times()
    return t.children_user + t.children_system


def spent(cpu0: float, wall0: float) -> None:
    progress(f"so far ngspice CPU {cpu_seconds() - cpu0:.0f} s, wall {time.time() - wall0:.0f} s")


def predicted_bands(corner: spice.Corner) -> list[int]:
    """Bands the sizing script expects to reach 6.24-6.56 GHz in the window, one more each side."""
    from ring_sizing import predict_ghz
    low, high = md.WINDOW
    used = [b for b in range(16)
            if predict_ghz(b, high, corner.name) * 1e9 >= md.F_LOW
            and predict_ghz(b, low, corner.name) * 1e9 <= md.F_HIGH]
    if not used:
        raise spice.SimError("the sizing script puts no band in 6.24-6.56 GHz")
    return list(range(max(used[0] - 1, 0), min(used[-1] + 1, 15) + 1))


def used_bands(tuning: dict[int, dict[float, float]]) -> list[int]:
    low, high = md.WINDOW
    return [b for b, pts in sorted(tuning.items()) if pts[high] >= md.F_LOW and pts[low] <= md.F_HIGH]


def sweep_jobs(corner: spice.Corner, bands: list[int], volts: list[float]) -> dict:
    return {f"sweep_{int(round(v * 1000))}": (md.sweep_deck(corner, bands, v), ["done"]) for v in volts}


def read_sweeps(base: Path, corner: spice.Corner, bands: list[int], volts: list[float],
                tuning: dict, lags: list[float]) -> None:
    t0, slot, _ = md.sweep_timing(corner, len(bands))
    for v in volts:
        waves = md.read_waves(base / f"sweep_{int(round(v * 1000))}" / "sweep.dat")
        for band, (f, lag) in md.sweep_frequencies(waves, bands, t0, slot).items():
            tuning.setdefault(band, {})[v] = f
            lags.append(lag)


def step_figures(base: Path, corner: spice.Corner) -> dict[str, float]:
    """Static and dynamic gain over STEP_FROM-STEP_TO and the charge the step drew from vctrl."""
    t_a, t_step, stop = md.step_timing(corner)
    held = md.read_waves(base / "step_held" / "step.dat")
    moved = md.read_waves(base / "step_moved" / "step.dat")
    windows = [(t_a * 1e-9, (t_step - 0.05) * 1e-9), ((t_step + 0.4) * 1e-9, stop * 1e-9)]

    def freqs(w):
        diff = w["v(t0p)"] - w["v(t0n)"]
        for a, b in windows:
            md.check_settled(w["time"], diff, a, b, "vctrl step run")
        edges = md.crossings(w["time"], diff)
        return [md.frequency(edges, a, b) for a, b in windows], edges

    (f_held_1, f_held_2), _ = freqs(held)
    (f_from, f_moved), edges = freqs(moved)
    dv = md.STEP_TO - md.STEP_FROM
    k_static = (f_held_1 - f_from) / dv
    k_dynamic = (f_moved - f_from - (f_held_2 - f_held_1)) / dv

    # charge into vctrl over whole cycles around the step
    t, i = moved["time"], moved["i(vctl)"]
    a = edges[edges < t_step * 1e-9 - 0.1e-9][-2]
    b = edges[edges > (t_step + md.STEP_RAMP_PS * 1e-3) * 1e-9 + 0.3e-9][2]
    m = (t >= a) & (t <= b)
    charge = -float(np.trapezoid(i[m], t[m]))
    return {"k_static": k_static, "k_dynamic": k_dynamic, "c_ring": charge / dv,
            "drift_hz": f_held_2 - f_held_1}


def ramp_capacitance(folder: Path, t_start_ns: float, t_ramp_ns: float, v0: float, v1: float
                     ) -> list[tuple[float, float]]:
    """(vctrl, C) of the ring's control node over a ramp, each over four whole periods."""
    w = md.read_waves(folder / "cv.dat")
    t, d0, i = w["time"], w["v(t0p)"] - w["v(t0n)"], w["i(vctl)"]
    edges = md.crossings(t, d0)
    t0 = t_start_ns * 1e-9
    slope = (v1 - v0) / (t_ramp_ns * 1e-9)
    edges = edges[edges > t0 + 0.1e-9]
    out = []
    for a, b in zip(edges[:-4:4], edges[4::4]):
        m = (t >= a) & (t <= b)
        current = np.trapezoid(i[m], t[m]) / (b - a)
        out.append((v0 + slope * ((a + b) / 2 - t0), abs(current) / slope))
    if len(out) < 4:
        raise spice.SimError(f"{folder}: {len(out)} capacitance points over the vctrl ramp")
    return out


def noise_table(raw: dict[str, np.ndarray], key: str = "onoise_spectrum") -> list[tuple[float, float]]:
    f = raw["frequency"]
    if key not in raw:
        raise spice.SimError(f"noise run: no {key}")
    return [(float(x), float(y) ** 2) for x, y in zip(f, raw[key])]


def interpolate_log(table: list[tuple[float, float]], f: float) -> float:
    xs = np.log([p[0] for p in table])
    ys = np.log([p[1] for p in table])
    return float(np.exp(np.interp(math.log(f), xs, ys)))


def noise_sources(base: Path, corner: spice.Corner, mid: int, f_mid: float, kicks, overlap: float,
                  workers: int, cpu0: float, wall0: float):
    """The ring's phase noise from its impulse sensitivity and device noise, the pump's current
    noise over a locked cycle and the noise at vctrl, from the runs in BASE (CPU and wall time
    reported from CPU0 and WALL0)."""
    waves = md.read_waves(base / "isf" / "isf.dat")
    t = waves["time"]
    d4 = waves["v(t4p)"] - waves["v(t4n)"]
    edges = md.crossings(t, d4)
    per = 1 / f_mid
    edges = edges[edges > kicks[0] - 2.5 * per]
    phases, shifts, resid = md.fit_isf(edges, kicks, per)
    h = shifts / md.KICK_CHARGE_C
    progress(f"ISF: {len(kicks)} kicks of {md.KICK_CHARGE_C * 1e15:.0f} fC, shifts "
             f"{shifts.min() * 1e15:+.0f} to {shifts.max() * 1e15:+.0f} fs, fit residual {resid * 1e15:.1f} fs")

    # bias points of one cycle before the first kick, for the cell's device noise
    c0 = edges[0]
    bias = []
    for x in phases:
        tx = c0 + x * per
        bias.append((float(np.interp(tx, t, waves["v(t4p)"])), float(np.interp(tx, t, waves["v(t4n)"]))))
    jobs = {"cell_noise": (md.cell_noise_deck(corner, mid, md.STEP_FROM, bias), ["done"])}
    progress(f"round: device noise of one cell at {len(bias)} points of its cycle")
    spice.run_many(jobs, base, workers=workers)
    spent(cpu0, wall0)
    white, flick = [], {}
    for k in range(len(bias)):
        raw = md.read_raw(base / "cell_noise" / f"cell_noise_{k}.raw")
        freqs = raw["frequency"]
        at_white, at_flicker = np.argmin(abs(freqs - 1e8)), np.argmin(abs(freqs - 1e6))
        devices = md.device_noise(raw)
        white.append(float(raw["onoise_spectrum"][at_white] ** 2
                           - sum(fl[at_white] for _, fl in devices.values())))
        for dev, (_, fl) in devices.items():
            flick.setdefault(dev, []).append(float(fl[at_flicker] * freqs[at_flicker]))
    l_seg, r_seg, segments = md.ladder_elements(corner)
    kelvin = corner.temp + 273.15
    line_white = 4 * md.K_BOLTZMANN * kelvin * r_seg / (2 * math.pi * f_mid * l_seg) ** 2
    nodes = 2 * segments
    vco_pn = md.ring_phase_noise(phases, h, f_mid, np.array(white), {k: np.array(v) for k, v in flick.items()},
                                 nodes, line_white, PN_OFFSETS)
    progress("ring phase noise (estimate from the ISF and .noise): "
             + ", ".join(f"{f:.0e} Hz {l:.1f}" for f, l in vco_pn[::2]) + " dBc/Hz")

    # pump noise, averaged over a locked cycle
    on = noise_table(md.read_raw(base / "pump_noise" / "pump_on.raw"))
    off = noise_table(md.read_raw(base / "pump_noise" / "pump_off.raw"))
    duty = overlap * md.F_REF
    icp_noise = [(f, duty * s_on + (1 - duty) * interpolate_log(off, f)) for f, s_on in on]

    # varactor feed and bias, referred to vctrl
    gate = md.read_raw(base / "feed" / "gate_noise.raw")
    total = gate["onoise_spectrum"] ** 2
    own = sum(tot for dev, (tot, _) in md.device_noise(gate).items() if "xring.xc2.xra" in dev)
    if isinstance(own, int):
        raise spice.SimError("feed noise: the gate feed resistor's own contribution is missing")
    cells = 8
    vctrl_noise = [(float(f), float(tot - o + o / (2 * cells)))
                   for f, tot, o in zip(gate["frequency"], total, own)]

    return vco_pn, icp_noise, vctrl_noise


def fit(corner: spice.Corner, base: Path, workers: int, bands: list[int] | None = None, noise: bool = True):
    """Measure every block at CORNER in BASE and fit the loop's parameters and the bench's figures.

    BANDS limits the band sweeps to those bands and the middle band of the sizing script's
    prediction, and NOISE False leaves out the impulse sensitivity and every noise run. What is
    left serves a step response in one of those bands, at a fraction of the CPU."""
    base.mkdir(parents=True, exist_ok=True)
    cpu0, wall0 = cpu_seconds(), time.time()
    progress(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, {workers} parallel runs, in {base}")

    # first round: every band at the window's ends and middle, vctrl step, feed, ramp, pump, filter
    predicted = predicted_bands(corner)
    mid = predicted[len(predicted) // 2]
    every = sorted(set(bands) | {mid}) if bands else list(range(16))
    outer = [md.WINDOW[0], md.STEP_FROM, md.WINDOW[1]]
    inner = [v for v in md.GRID if v not in outer]
    jobs = sweep_jobs(corner, every, outer)
    jobs["step_held"] = (md.step_deck(corner, mid, stepped=False), ["done"])
    jobs["step_moved"] = (md.step_deck(corner, mid, stepped=True), ["done"])
    jobs["feed"] = (md.feed_deck(corner, mid, md.STEP_FROM), ["done"])
    ramp, ramp_timing = md.ramp_deck(corner, mid)
    jobs["ramp"] = (ramp, ["done"])
    for v in md.PUMP_VCTRL:
        jobs[f"pump_{int(round(v * 1000))}"] = (md.pump_deck(corner, v), ["done", "y_out_imag"])
    if noise:
        jobs["pump_noise"] = (md.pump_noise_deck(corner, md.STEP_FROM), ["done"])
    jobs["lpf"] = (md.lpf_deck(corner), ["done"])
    progress(f"round 1: {len(jobs)} runs (every band at vctrl {', '.join(str(v) for v in outer)}; "
             f"vctrl step, feed and ramp in band {mid}; pump; filter)")
    results = spice.run_many(jobs, base, workers=workers)
    spent(cpu0, wall0)

    tuning: dict[int, dict[float, float]] = {}
    lags: list[float] = []
    read_sweeps(base, corner, every, outer, tuning, lags)
    used = used_bands(tuning)
    if not used:
        raise spice.SimError("no band reaches 6.24-6.56 GHz inside the window")
    if mid not in used:
        raise spice.SimError(f"band {mid}, chosen from the sizing script, is not used")

    # oscillator gain, static and stepped, and the feed's doublet
    step = step_figures(base, corner)
    ratio = step["k_dynamic"] / step["k_static"]
    feed = md.read_waves(base / "feed" / "feed_ac.dat")
    pole = md.feed_pole(feed["frequency"], feed["gr"], feed["gi"])
    zero = pole / ratio
    progress(f"step {md.STEP_FROM}-{md.STEP_TO} V in band {mid}: static {step['k_static'] / 1e6:.1f}, "
             f"stepped {step['k_dynamic'] / 1e6:.1f} MHz/V (ratio {ratio:.3f}); feed pole "
             f"{pole / 1e6:.2f} MHz from the AC run, zero {zero / 1e6:.2f} MHz")

    # pump, PFD, filter
    pump = {v: md.pump_figures(md.read_waves(base / f"pump_{int(round(v * 1000))}" / "pump.dat"),
                               corner.vdd) for v in md.PUMP_VCTRL}
    c_pump = {v: -results[f"pump_{int(round(v * 1000))}"]["y_out_imag"] / (2 * math.pi * 10e6)
              for v in md.PUMP_VCTRL}
    icp_all = [0.5 * (p["i_up"] + p["i_dn"]) for p in pump.values()]
    gain_all = [p["i_gain"] for p in pump.values()]
    mism = {v: (p["i_up"] - p["i_dn"]) / (0.5 * (p["i_up"] + p["i_dn"])) for v, p in pump.items()}
    worst_v = max(mism, key=lambda v: abs(mism[v]))
    overlap = max(p["overlap_s"] for p in pump.values())
    for v, p in pump.items():
        progress(f"pump at {v:.2f} V: up {p['i_up'] * 1e6:.1f} uA, down {p['i_dn'] * 1e6:.1f} uA, "
                 f"mismatch {mism[v] * 100:+.2f} %, gain near lock {p['i_gain'] * 1e6:.1f} uA, "
                 f"overlap {p['overlap_s'] * 1e12:.0f} ps, locked-cycle charge {p['q_lock'] * 1e15:+.2f} fC "
                 f"(spread {p['q_lock_spread'] * 1e15:.2f}), output C {c_pump[v] * 1e15:.0f} fF")
    lpf = md.read_waves(base / "lpf" / "lpf.dat")
    r1, c1, c2_lpf = md.lpf_fit(lpf["frequency"], lpf["zr"] + 1j * lpf["zi"])
    cv = ramp_capacitance(base / "ramp", *ramp_timing)
    c2_curve = []
    for v, c_ring in cv:
        if md.WINDOW[0] - 0.05 <= v <= md.WINDOW[1] + 0.05:
            c_cp = float(np.interp(v, md.PUMP_VCTRL, [c_pump[x] for x in md.PUMP_VCTRL]))
            c2_curve.append((v, c_ring + c_cp + c2_lpf))
    progress(f"filter: R {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, own shunt {c2_lpf * 1e15:.0f} fF; "
             f"C2 on vctrl {min(c for _, c in c2_curve) * 1e12:.3f}-{max(c for _, c in c2_curve) * 1e12:.3f} pF "
             f"(ring from the ramp, pump, filter); the step's charge gives the ring "
             f"{step['c_ring'] * 1e12:.3f} pF at {md.STEP_FROM}-{md.STEP_TO} V")

    # second round: impulse sensitivity and divider, at the middle band
    f_mid = tuning[mid][md.STEP_FROM]
    isf, kicks = md.isf_deck(corner, mid, md.STEP_FROM, f_mid)
    t_a, t_step, _ = md.step_timing(corner)
    moved = md.read_waves(base / "step_moved" / "step.dat")
    vt = moved["v(t0p)"][(moved["time"] > t_a * 1e-9) & (moved["time"] < t_step * 1e-9)]
    vcm, amp = float(vt.mean()), float(0.5 * (vt.max() - vt.min()))
    jobs = {"divider": (md.div_deck(corner, f_mid, vcm, amp), ["done"])}
    if noise:
        jobs["isf"] = (isf, ["done"])
    jobs.update(sweep_jobs(corner, used, inner))
    progress(f"round 2: bands {used[0]}-{used[-1]} at vctrl {', '.join(str(v) for v in inner)}; "
             + (f"impulse sensitivity ({md.KICKS} kicks) and " if noise else "")
             + f"divider delay at {f_mid / 1e9:.3f} GHz")
    spice.run_many(jobs, base, workers=workers)
    spent(cpu0, wall0)
    read_sweeps(base, corner, used, inner, tuning, lags)
    for b in sorted(tuning):
        progress(f"band {b:2d}: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f}" for v, f in sorted(tuning[b].items()))
                 + " GHz" + ("" if b in used else " (not used)"))
    kv = [(tuning[b][v1] - tuning[b][v0]) / (v1 - v0) for b in used
          for v0, v1 in zip(md.GRID, md.GRID[1:])]
    forward = all(45 < lag < 135 for lag in lags)
    divw = md.read_waves(base / "divider" / "div.dat")
    div_delay = md.divider_delay(divw, corner.vdd)

    vco_pn, icp_noise, vctrl_noise = ([], [], []) if not noise else \
        noise_sources(base, corner, mid, f_mid, kicks, overlap, workers, cpu0, wall0)

    from model.params import LoopParams
    params = LoopParams(
        corner=corner.name, icp=float(np.mean(icp_all)), icp_mismatch=float(mism[worst_v]),
        r1=r1, c1=c1, c2=float(np.interp(md.STEP_FROM, *zip(*c2_curve))),
        pfd_overlap_s=overlap, divider_delay_s=div_delay,
        feed_pole_hz=pole, feed_zero_hz=zero,
        tuning={b: sorted(tuning[b].items()) for b in sorted(tuning)},
        icp_noise_a2hz=icp_noise, vco_pn_dbchz=vco_pn, vctrl_noise_v2hz=vctrl_noise,
        divider_pn_dbchz=DIVIDER_PN_DBCHZ, temp_c=corner.temp, c2_curve=c2_curve,
        icp_mismatch_curve=[(v, p["q_lock"] / (p["i_gain"] * p["overlap_s"])) for v, p in sorted(pump.items())],
        icp_lock_ratio=[(v, p["i_gain"] / float(np.mean(icp_all))) for v, p in sorted(pump.items())])
    params.to_json(base / "loop_params.json")
    progress(f"fitted parameters in {base / 'loop_params.json'}")

    cpu = cpu_seconds() - cpu0
    progress(f"ngspice CPU {cpu:.0f} s, wall {time.time() - wall0:.0f} s")
    own = {"kvco_min_mhz_per_v": min(kv) / 1e6, "kvco_max_mhz_per_v": max(kv) / 1e6,
           "kvco_step_ratio": ratio, "feed_pole_mhz": pole / 1e6, "feed_zero_mhz": zero / 1e6,
           "icp_min_ua": min(icp_all) * 1e6, "icp_max_ua": max(icp_all) * 1e6,
           "icp_lock_min_ua": min(gain_all) * 1e6, "icp_lock_max_ua": max(gain_all) * 1e6,
           "icp_mismatch_pct": mism[worst_v] * 100, "pfd_overlap_ps": overlap * 1e12,
           "divider_delay_ps": div_delay * 1e12, "r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12,
           "c2_max_pf": max(c for _, c in c2_curve) * 1e12,
           "used_bands": len(used), "direction": 1 if forward else 0, "cpu_s": cpu}
    if noise:
        own["ring_pn_1mhz_dbchz"] = float(np.interp(6.0, np.log10([f for f, _ in vco_pn]), [l for _, l in vco_pn]))
    return params, own


def main() -> int:
    corner = spice.corner_from_env()
    workers = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    params, own = fit(corner, spice.work_dir("model"), workers)
    for name, value in own.items():
        spice.emit(name, value)

    from model.report import report
    figures = report(params)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "lock_time_us"):
        if name not in figures or not math.isfinite(figures[name]):
            raise spice.SimError(f"the model gave no {name}")
    progress(f"the divider's floor is not measured: {DIVIDER_PN_DBCHZ} dBc/Hz is assumed for it")
    for name, value in figures.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            spice.emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, KeyError, IndexError) as exc:
        print(f"model: failed: {exc}", file=sys.stderr)
        sys.exit(1)
