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
    low, high = md.window(corner)
    used = [b for b in range(16)
            if predict_ghz(b, high, corner.name) * 1e9 >= md.F_LOW
            and predict_ghz(b, low, corner.name) * 1e9 <= md.F_HIGH]
    if not used:
        raise spice.SimError("the sizing script puts no band in 6.24-6.56 GHz")
    return list(range(max(used[0] - 1, 0), min(used[-1] + 1, 15) + 1))


def used_bands(tuning: dict[int, dict[float, float]], edges: tuple[float, float]) -> list[int]:
    low, high = edges
    return [b for b, pts in sorted(tuning.items()) if pts[high] >= md.F_LOW and pts[low] <= md.F_HIGH]


def searched(at_vmid: dict[int, float]) -> list[int]:
    """Bands the logic's search picks over the reference range, from every band's frequency at vmid.

    The search reads each band at vmid alone, so one point a band decides it."""
    from model.loop import fref_grid, searched_bands
    from model.params import LoopParams
    params = LoopParams(tuning={b: [(md.STEP_FROM, f)] for b, f in sorted(at_vmid.items())})
    if abs(params.vmid - md.STEP_FROM) > 1e-9:
        raise spice.SimError(f"the search reads vmid {params.vmid} V, the sweep ran at {md.STEP_FROM} V")
    picked = set()
    for fref in fref_grid():
        picked |= searched_bands(params, float(fref))
    if not picked:
        raise spice.SimError("the search picks no band over the reference range")
    return sorted(picked)


def reached(tuning: dict[int, dict[float, float]], edges: tuple[float, float]) -> set[int]:
    """Bands the loop runs in (the picked bands and the neighbours of a window trip) inside EDGES."""
    from model.loop import used_points
    from model.params import LoopParams
    params = LoopParams(vwin=edges, tuning={b: sorted(pts.items()) for b, pts in sorted(tuning.items())})
    try:
        return {band for band, _, _ in used_points(params)}
    except ValueError as exc:
        raise spice.SimError(str(exc)) from exc


def mid_last(bands: list[int], mid: int) -> list[int]:
    """BANDS in order with MID moved to the end."""
    return [b for b in bands if b != mid] + [mid]


def sweep_jobs(corner: spice.Corner, bands: list[int], volts: list[float], tails: dict[float, str] | None = None,
               fit: bool = True) -> dict:
    return {f"sweep_{int(round(v * 1000))}": (md.sweep_deck(corner, bands, v, (tails or {}).get(v, ""), fit), ["done"])
            for v in volts}


def read_sweeps(base: Path, corner: spice.Corner, bands: list[int], volts: list[float],
                tuning: dict, lags: list[float], fit: bool = True) -> None:
    t0, slot, _ = md.sweep_timing(corner, len(bands), fit)
    for v in volts:
        waves = md.read_waves(base / f"sweep_{int(round(v * 1000))}" / "sweep.dat")
        cycles = md.FIT_SLOT_CYCLES if fit else md.SLOT_CYCLES
        for band, (f, lag) in md.sweep_frequencies(waves, bands, t0, slot, cycles).items():
            tuning.setdefault(band, {})[v] = f
            lags.append(lag)


def step_figures(waves: dict[str, np.ndarray], timing: tuple[float, float, float], k_static: float
                 ) -> dict[str, float]:
    """Dynamic gain over STEP_FROM-STEP_TO against K_STATIC and the charge the step drew from vctrl,
    from the run WAVES whose step has TIMING (first window, step, stop in ns).

    No held run is made. A ring held at STEP_TO drifted 0.6 kHz between the two windows at tt
    (the bench's held run on commit bcd856b), against tens of MHz that the step moves it."""
    t_a, t_step, stop = timing
    windows = [(t_a * 1e-9, (t_step - 0.05) * 1e-9), ((t_step + 0.4) * 1e-9, stop * 1e-9)]
    diff = waves["v(t0p)"] - waves["v(t0n)"]
    for a, b in windows:
        md.check_settled(waves["time"], diff, a, b, "vctrl step")
    edges = md.crossings(waves["time"], diff)
    f_from, f_moved = [md.frequency(edges, a, b) for a, b in windows]
    dv = md.STEP_TO - md.STEP_FROM
    k_dynamic = (f_moved - f_from) / dv

    # charge into vctrl over whole cycles around the step
    t, i = waves["time"], waves["i(vctl)"]
    a = edges[edges < t_step * 1e-9 - 0.1e-9][-2]
    b = edges[edges > (t_step + md.STEP_RAMP_PS * 1e-3) * 1e-9 + 0.3e-9][2]
    m = (t >= a) & (t <= b)
    charge = -float(np.trapezoid(i[m], t[m]))
    return {"k_static": k_static, "k_dynamic": k_dynamic, "c_ring": charge / dv}


def ramp_capacitance(w: dict[str, np.ndarray], t_start_ns: float, t_ramp_ns: float, v0: float, v1: float
                     ) -> list[tuple[float, float]]:
    """(vctrl, C) of the ring's control node over a ramp in the run W, each over four whole periods."""
    t, d0, i = w["time"], w["v(t0p)"] - w["v(t0n)"], w["i(vctl)"]
    edges = md.crossings(t, d0)
    t0 = t_start_ns * 1e-9
    slope = (v1 - v0) / (t_ramp_ns * 1e-9)
    edges = edges[edges > t0 + 0.1e-9]
    out = []
    for a, b in zip(edges[:-4:4], edges[4::4]):
        m = (t >= a) & (t <= b)
        current = np.trapezoid(i[m], t[m]) / (b - a)
        out.append((v0 + slope * ((a + b) / 2 - t0), abs(current / slope)))
    out.sort()
    if len(out) < 4:
        raise spice.SimError(f"{len(out)} capacitance points over the vctrl ramp")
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


def feed_noise(gate: dict[str, np.ndarray], cells: int = 8
               ) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """The noise at one varactor gate referred to vctrl (V^2/Hz), and the bias block's part of it.

    Every gate sees vvar's noise in common but only its own feed resistor's, so that one is taken
    at one in 2 CELLS."""
    total = gate["onoise_spectrum"] ** 2
    devices = md.device_noise(gate)
    own = [tot for dev, (tot, _) in devices.items() if "xring.xc2.xra" in dev]
    bias = [tot for dev, (tot, _) in devices.items() if "xbias." in dev]
    if not own:
        raise spice.SimError("feed noise: the gate feed resistor's own contribution is missing")
    if not bias:
        raise spice.SimError("feed noise: the bias block's contribution is missing")
    own_sum, bias_sum = sum(own), sum(bias)
    vctrl_noise = [(float(f), float(t - o + o / (2 * cells)))
                   for f, t, o in zip(gate["frequency"], total, own_sum)]
    return vctrl_noise, [(float(f), float(b)) for f, b in zip(gate["frequency"], bias_sum)]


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
    vctrl_noise, bias_noise = feed_noise(md.read_raw(base / "feed" / "gate_noise.raw"))
    vvar_noise = noise_table(md.read_raw(base / "feed" / "vvar_noise.raw"))
    progress("vvar noise: " + ", ".join(f"{f:.0e} Hz {math.sqrt(interpolate_log(vvar_noise, f)) * 1e9:.1f}"
                                        for f in (1e4, 1e6, 1e7)) + " nV/rtHz; the bias block's share at the gate "
             + ", ".join(f"{f:.0e} Hz {math.sqrt(interpolate_log(bias_noise, f)) * 1e9:.1f}" for f in (1e6, 1e7))
             + " nV/rtHz")

    return vco_pn, icp_noise, vctrl_noise, bias_noise, vvar_noise


def fit(corner: spice.Corner, base: Path, workers: int, bands: list[int] | None = None, noise: bool = True):
    """Measure every block at CORNER in BASE and fit the loop's parameters and the bench's figures.

    BANDS limits the band sweeps to those bands and the middle band of the sizing script's
    prediction, and NOISE False leaves out the impulse sensitivity and every noise run. What is
    left serves a step response in one of those bands, at a fraction of the CPU."""
    base.mkdir(parents=True, exist_ok=True)
    cpu0, wall0 = cpu_seconds(), time.time()
    progress(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, {workers} parallel runs, in {base}")
    edges, grid, pump_vctrls = md.window(corner), md.grid(corner), md.pump_vctrls(corner)
    progress(f"window {edges[0]:.4f}-{edges[1]:.4f} V (vref_lo, vref_hi at vdd {corner.vdd} V): sweeps at "
             f"{', '.join(f'{v:.4g}' for v in grid)} V, pump at {', '.join(f'{v:.4g}' for v in pump_vctrls)} V")

    # first round: every band at vmid for the search and the vctrl step after it, feed, pump, filter
    # Each sweep ends in the middle band, so the step and the ramp follow it in the same run.
    # The sweep at vmid keeps the lock bench's settle and slots. The search's count can sit on its
    # threshold (band 6 at 199 MHz at tt flipped at 0.005 %), so only the other sweeps read early.
    predicted = predicted_bands(corner)
    mid = predicted[len(predicted) // 2]
    every = mid_last(sorted(set(bands) | {mid}) if bands else list(range(16)), mid)
    others = [v for v in grid if v != md.STEP_FROM]
    ramp_from = grid[0]
    jobs = sweep_jobs(corner, every, [md.STEP_FROM], {md.STEP_FROM: "step"}, fit=False)
    jobs["feed"] = (md.feed_deck(corner, mid, md.STEP_FROM, noise), ["done"])
    for v in pump_vctrls:
        jobs[f"pump_{int(round(v * 1000))}"] = (md.pump_deck(corner, v), ["done", "y_out_imag"])
    if noise:
        jobs["pump_noise"] = (md.pump_noise_deck(corner, md.STEP_FROM), ["done"])
    jobs["lpf"] = (md.lpf_deck(corner), ["done"])
    progress(f"round 1: {len(jobs)} runs (bands {min(every)}-{max(every)} at vctrl {md.STEP_FROM}, then the "
             f"vctrl step in band {mid}; feed in band {mid}; pump at {len(pump_vctrls)} vctrl; filter)")
    results = spice.run_many(jobs, base, workers=workers)
    spent(cpu0, wall0)

    tuning: dict[int, dict[float, float]] = {}
    lags: list[float] = []
    read_sweeps(base, corner, every, [md.STEP_FROM], tuning, lags, fit=False)
    picked = every if bands else searched({b: tuning[b][md.STEP_FROM] for b in every})
    full = mid_last(sorted(set(picked) | {mid}), mid)
    if not bands:
        progress(f"the search picks bands {', '.join(str(b) for b in picked)} over the reference range"
                 + ("" if mid in picked else f", and band {mid} of the step is swept too"))

    # second round: impulse sensitivity, divider, and the picked bands at the other vctrl
    f_mid = tuning[mid][md.STEP_FROM]
    isf, kicks = md.isf_deck(corner, mid, md.STEP_FROM, f_mid)
    step_at = md.step_tail(corner, len(every))
    t_a, t_step, _ = step_at
    moved = md.read_waves(base / f"sweep_{int(round(md.STEP_FROM * 1000))}" / "sweep.dat")
    vt = moved["v(t0p)"][(moved["time"] > t_a * 1e-9) & (moved["time"] < t_step * 1e-9)]
    vcm, amp = float(vt.mean()), float(0.5 * (vt.max() - vt.min()))
    jobs = {"divider": (md.div_deck(corner, f_mid, vcm, amp, md.FIT_DIV_OUTPUTS), ["done"])}
    if noise:
        jobs["isf"] = (isf, ["done"])
    jobs.update(sweep_jobs(corner, full, others, {ramp_from: "ramp"}))
    progress(f"round 2: bands {', '.join(str(b) for b in sorted(full))} at vctrl {', '.join(str(v) for v in others)}, "
             f"then a vctrl ramp in band {mid}; "
             + (f"impulse sensitivity ({md.KICKS} kicks) and " if noise else "")
             + f"divider delay at {f_mid / 1e9:.3f} GHz")
    spice.run_many(jobs, base, workers=workers)
    spent(cpu0, wall0)
    read_sweeps(base, corner, full, others, tuning, lags)
    full_first = list(full)

    # sweep any band a window trip reaches that the search does not pick
    for extra in range(1, 3):
        if bands:
            break
        missing = sorted(reached(tuning, edges) - set(full))
        if not missing:
            break
        progress(f"round 2.{extra}: window trips reach bands {', '.join(str(b) for b in missing)}, swept too")
        sub = base / f"trips_{extra}"
        spice.run_many(sweep_jobs(corner, missing, others), sub, workers=workers)
        spent(cpu0, wall0)
        read_sweeps(sub, corner, missing, others, tuning, lags)
        full = full + missing
    else:
        if not bands and reached(tuning, edges) - set(full):
            raise spice.SimError("window trips still reach bands that were not swept")

    swept = {b: pts for b, pts in tuning.items() if b in full}
    used = used_bands(swept, edges)
    if not used:
        raise spice.SimError("no band reaches 6.24-6.56 GHz inside the window")
    if mid not in used:
        raise spice.SimError(f"band {mid}, chosen from the sizing script, is not used")
    for b in sorted(tuning):
        progress(f"band {b:2d}: " + ", ".join(f"{v:.4g} V {f / 1e9:.4f}" for v, f in sorted(tuning[b].items()))
                 + " GHz" + ("" if b in used else " (not used)"))
    kv = [(tuning[b][v1] - tuning[b][v0]) / (v1 - v0) for b in used
          for v0, v1 in zip(grid, grid[1:])]
    forward = all(45 < lag < 135 for lag in lags)

    # oscillator gain, static and stepped, and the feed's doublet
    k_static = (tuning[mid][md.STEP_TO] - tuning[mid][md.STEP_FROM]) / (md.STEP_TO - md.STEP_FROM)
    step = step_figures(moved, step_at, k_static)
    ratio = step["k_dynamic"] / step["k_static"]
    feed = md.read_waves(base / "feed" / "feed_ac.dat")
    pole = md.feed_pole(feed["frequency"], feed["gr"], feed["gi"])
    zero = pole / ratio
    progress(f"step {md.STEP_FROM}-{md.STEP_TO} V in band {mid}: static {step['k_static'] / 1e6:.1f} (sweeps), "
             f"stepped {step['k_dynamic'] / 1e6:.1f} MHz/V (ratio {ratio:.3f}); feed pole "
             f"{pole / 1e6:.2f} MHz from the AC run, zero {zero / 1e6:.2f} MHz")

    # pump, PFD, filter
    pump = {v: md.pump_figures(md.read_waves(base / f"pump_{int(round(v * 1000))}" / "pump.dat"),
                               corner.vdd) for v in pump_vctrls}
    c_pump = {v: -results[f"pump_{int(round(v * 1000))}"]["y_out_imag"] / (2 * math.pi * 10e6)
              for v in pump_vctrls}
    icp_all = [0.5 * (p["i_up"] + p["i_dn"]) for p in pump.values()]
    gain_all = [p["i_gain"] for p in pump.values()]
    mism = {v: (p["i_up"] - p["i_dn"]) / (0.5 * (p["i_up"] + p["i_dn"])) for v, p in pump.items()}
    worst_v = max(mism, key=lambda v: abs(mism[v]))
    overlap = max(p["overlap_s"] for p in pump.values())
    for v, p in pump.items():
        progress(f"pump at {v:.4g} V: up {p['i_up'] * 1e6:.1f} uA, down {p['i_dn'] * 1e6:.1f} uA, "
                 f"mismatch {mism[v] * 100:+.2f} %, gain near lock {p['i_gain'] * 1e6:.1f} uA, "
                 f"overlap {p['overlap_s'] * 1e12:.0f} ps, locked-cycle charge {p['q_lock'] * 1e15:+.2f} fC "
                 f"(spread {p['q_lock_spread'] * 1e15:.2f}), output C {c_pump[v] * 1e15:.0f} fF")
    lpf = md.read_waves(base / "lpf" / "lpf.dat")
    r1, c1, c2_lpf = md.lpf_fit(lpf["frequency"], lpf["zr"] + 1j * lpf["zi"])

    # ring capacitance from the ramp, scaled to the loop's band
    # The ramp reads the ring above the gate feed's corner. The loop crosses below that corner
    # once vvar is buffered, where the varactor gates hold still and the ring shows more capacitance.
    c_loop = md.vctrl_capacitance(feed["frequency"], feed["yi"], md.LOOP_HZ)
    c_fast = md.vctrl_capacitance(feed["frequency"], feed["yi"], md.RAMP_HZ)
    scale = c_loop / c_fast
    t_ramp0, t_ramp, ramp_to = md.ramp_tail(corner, len(full_first), ramp_from, fit=True)
    cv = ramp_capacitance(md.read_waves(base / f"sweep_{int(round(ramp_from * 1000))}" / "sweep.dat"),
                          t_ramp0, t_ramp, ramp_from, ramp_to)
    c2_curve = []
    for v, c_ring in cv:
        if edges[0] - 0.05 <= v <= edges[1] + 0.05:
            c_cp = float(np.interp(v, pump_vctrls, [c_pump[x] for x in pump_vctrls]))
            c2_curve.append((v, c_ring * scale + c_cp + c2_lpf))
    progress(f"ring on vctrl in the AC run: {c_loop * 1e12:.3f} pF at {md.LOOP_HZ / 1e6:.0f} MHz, "
             f"{c_fast * 1e12:.3f} pF at {md.RAMP_HZ / 1e6:.0f} MHz, so the ramp's curve is scaled by {scale:.3f}")
    progress(f"filter: R {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, own shunt {c2_lpf * 1e15:.0f} fF; "
             f"C2 on vctrl {min(c for _, c in c2_curve) * 1e12:.3f}-{max(c for _, c in c2_curve) * 1e12:.3f} pF "
             f"(ring from the ramp, pump, filter); the step's charge gives the ring "
             f"{step['c_ring'] * 1e12:.3f} pF at {md.STEP_FROM}-{md.STEP_TO} V")

    divw = md.read_waves(base / "divider" / "div.dat")
    div_delay = md.divider_delay(divw, corner.vdd)

    vco_pn, icp_noise, vctrl_noise, bias_noise, vvar_noise = ([], [], [], [], []) if not noise else \
        noise_sources(base, corner, mid, f_mid, kicks, overlap, workers, cpu0, wall0)

    from model.params import LoopParams
    params = LoopParams(
        corner=corner.name, icp=float(np.mean(icp_all)), icp_mismatch=float(mism[worst_v]),
        r1=r1, c1=c1, c2=float(np.interp(md.STEP_FROM, *zip(*c2_curve))),
        pfd_overlap_s=overlap, divider_delay_s=div_delay,
        feed_pole_hz=pole, feed_zero_hz=zero,
        tuning={b: sorted(tuning[b].items()) for b in sorted(tuning)},
        icp_noise_a2hz=icp_noise, vco_pn_dbchz=vco_pn, vctrl_noise_v2hz=vctrl_noise,
        divider_pn_dbchz=DIVIDER_PN_DBCHZ, temp_c=corner.temp, c2_curve=c2_curve, vwin=edges,
        icp_mismatch_curve=[(v, p["q_lock"] / (p["i_gain"] * p["overlap_s"])) for v, p in sorted(pump.items())],
        icp_lock_ratio=[(v, p["i_gain"] / float(np.mean(icp_all))) for v, p in sorted(pump.items())])
    params.to_json(base / "loop_params.json")
    progress(f"fitted parameters in {base / 'loop_params.json'}")

    cpu = cpu_seconds() - cpu0
    progress(f"ngspice CPU {cpu:.0f} s, wall {time.time() - wall0:.0f} s")
    own = {"kvco_min_mhz_per_v": min(kv) / 1e6, "kvco_max_mhz_per_v": max(kv) / 1e6,
           "kvco_step_ratio": ratio, "feed_pole_mhz": pole / 1e6, "feed_zero_mhz": zero / 1e6,
           "c2_scale": scale,
           "icp_min_ua": min(icp_all) * 1e6, "icp_max_ua": max(icp_all) * 1e6,
           "icp_lock_min_ua": min(gain_all) * 1e6, "icp_lock_max_ua": max(gain_all) * 1e6,
           "icp_mismatch_pct": mism[worst_v] * 100, "pfd_overlap_ps": overlap * 1e12,
           "divider_delay_ps": div_delay * 1e12, "r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12,
           "c2_max_pf": max(c for _, c in c2_curve) * 1e12,
           "used_bands": len(used), "direction": 1 if forward else 0, "cpu_s": cpu}
    if noise:
        own["ring_pn_1mhz_dbchz"] = float(np.interp(6.0, np.log10([f for f, _ in vco_pn]), [l for _, l in vco_pn]))
        for f_hz, name in ((1e6, "1mhz"), (10e6, "10mhz")):
            own[f"vvar_noise_{name}_nv"] = math.sqrt(interpolate_log(vvar_noise, f_hz)) * 1e9
        own["bias_noise_table"] = bias_noise
    return params, own


def main() -> int:
    corner = spice.corner_from_env()
    workers = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    params, own = fit(corner, spice.work_dir("model"), workers)
    bias_noise = own.pop("bias_noise_table")
    for name, value in own.items():
        spice.emit(name, value)

    from model.report import report
    figures = report(params, bias_noise=bias_noise)
    progress(f"bandwidth and phase margin judged where the loop locks inside vctrl "
             f"{params.vwin[0]:.4f}-{params.vwin[1]:.4f} V, the window at vdd {corner.vdd} V")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "lock_time_us"):
        if name not in figures or not math.isfinite(figures[name]):
            raise spice.SimError(f"the model gave no {name}")
    progress(f"the divider's floor is not measured: {DIVIDER_PN_DBCHZ} dBc/Hz is assumed for it")

    progress("jitter_bias_ps is the bias block's part of jitter_vctrl_ps, at the same worst point")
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
