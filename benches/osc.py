"""Oscillator bench: the transistor rotary ring, every band at seven control voltages.

python3 benches/osc.py            (CORNER=tt|ss|ff, BENCH_JOBS=cores; signoff sets its own)

The ring (ip/rtwo_ring.sp: ring_start, eight rtwo_cell, the ladder, the tap dummies) with its four
tap_buf (two on cell 0, two on cell 4, one per sense), each output side loaded by 100 fF of
distribution load plus a stated 20 fF for the divider/XOR/sampler ports. The ring starts only
through ring_en (no .ic). One deck a band: one transient per control voltage, in one ngspice run.
Each transient starts from the ring biased and stopped (ring_en high at the operating point, so
the varactor gates' 60 ns bias feed has settled, then low for 0.4 ns), then ring_en rises: the
kick and the enables start the ring; settle T_SETTLE_NS, then N_CYC periods at about 50 points a
period; the period comes from the differential crossings of cell 0, the direction from the lag of
cell 4 behind cell 0 (90 degrees forward, 270 backward).

Prints f_low_ghz, f_high_ghz, overlap_min_pct, sizing_err_pct, kvco_min_mhz_per_v,
kvco_max_mhz_per_v, direction; writes osc.csv in its work dir; exits non-zero on any failure.
"""
from __future__ import annotations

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
VCTRLS = [0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 0.90]
WINDOW = (0.35, 0.85)          # the loop's usable vctrl window (pump headroom, window comparator)
T_OFF_NS = 0.05                # ring_en falls here (the ring was biased with ring_en high)
T_EN_NS = 0.45                 # ring_en rises here: the start
T_SETTLE_NS = 3.8              # start-up, direction and amplitude settling, from ring_en (~24 periods)
SETTLE_NS = {"ss": 5.5}    # the slow corner starts slower (less gain over loss)
N_CYC = 10                     # periods measured
T_STEP_PS = 2.8                # 50 points a period at 7.1 GHz
C_DIST_F = 100e-15             # distribution load on each buffer output side (specification)
C_PORTS_F = 20e-15             # stated divider/XOR/sampler port load on each output side


def deck(corner: spice.Corner, band: int, vctrls: list[float], t_settle_ns: float = T_SETTLE_NS,
         n_cyc: int = N_CYC, extra: str = "", wave: bool = False) -> str:
    """One band, one transient per control voltage; RESULT f_K, lag_K, vpp_K, vcm_K, idd_K."""
    t_stop = T_EN_NS + t_settle_ns + (n_cyc + 3) / 5.8
    bits = "\n".join(f"vbd{k} bd{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(4))
    ctl = [".control", "save v(t0p) v(t0n) v(t4p) v(t4n) i(vddr) i(vddb)"]
    for k, v in enumerate(vctrls):
        td = f"{(T_EN_NS + t_settle_ns) * 1e-9:.4g}"
        ctl += [f"alter vctl dc = {v}",
                f"tran {T_STEP_PS}p {t_stop:.4g}n 0 {T_STEP_PS}p",
                "let d0 = v(t0p) - v(t0n)", "let d4 = v(t4p) - v(t4n)",
                f"meas tran ta when d0=0 rise=1 td={td}",
                f"meas tran tb when d0=0 rise={n_cyc + 1} td={td}",
                "let per = (tb - ta) / " + str(n_cyc),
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
    return f"""* osc bench: rotary ring, band {band}, corner {corner.name}
{spice.header(corner)}{spice.blocks(['rtwo_ring'])}
.options method=trap
* --- force: supplies (ring and buffers apart, for the ring's current), bits, control, start ---
vddr vddr 0 {{vdd}}
vddb vddb 0 {{vdd}}
{bits}
vctl vctrl 0 0.6
* ring_en: high at the operating point (heads on, the ring balanced and its varactor gates biased,
* as after a stop), low from T_OFF to T_EN (the ring stops), then the rising edge that starts it
ven ring_en 0 pwl(0 {{vdd}} {T_OFF_NS}n {{vdd}} {T_OFF_NS + 0.02}n 0 {T_EN_NS - 0.02}n 0 {T_EN_NS}n {{vdd}})
* vbn: the bias convention's unit device (w=2u l=0.5u) carrying 100 uA (stands in for the bias block)
ibn 0 vbn 100u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
* vvar = 0.6 V + Vth: a diode-connected replica near threshold (stands in for the bias block)
irep 0 vrep 2u
xrep vrep vrep 0 0 sg13_lv_nmos w=1u l=0.5u
bvar vvar 0 v=v(vrep)+0.6
* --- DUT ---
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en 0 vbn vddr 0 rtwo_ring
xb0   t0p t0n o0p   o0n   vbn vddb 0 tap_buf
xb180 t0n t0p o180p o180n vbn vddb 0 tap_buf
xb90  t4p t4n o90p  o90n  vbn vddb 0 tap_buf
xb270 t4n t4p o270p o270n vbn vddb 0 tap_buf
* each output side: 100 fF distribution load plus 20 fF stated for the divider/XOR/sampler ports
""" + "\n".join(f"cl{n} o{n} 0 {C_DIST_F + C_PORTS_F:.3g}" for n in
                ["0p", "0n", "180p", "180n", "90p", "90n", "270p", "270n"]) + f"""
{extra}
{chr(10).join(ctl)}
.end
"""


def need(n: int) -> list[str]:
    return [f"{q}_{k}" for k in range(n) for q in ("f", "lag", "vpp", "vcm", "idd", "idb")]


def vctrl_for(f_target_hz: float, band: int, corner: spice.Corner | None = None,
              folder: Path | None = None, iters: int = 2) -> float:
    """Control voltage that puts BAND at F_TARGET_HZ: short ring runs at 0.35 and 0.85 V, then
    secant steps, each a short run (the bench's settling, 6 periods). For the loop bench."""
    corner = corner or spice.corner_from_env()
    folder = Path(folder or spice.work_dir("osc") / "vctrl_for")
    pts = []
    settle = SETTLE_NS.get(corner.name, T_SETTLE_NS)
    for v in (0.35, 0.85):
        r = spice.run(deck(corner, band, [v], settle, 6), folder / f"v{v:.3f}", need=need(1))
        pts.append((v, r["f_0"] * 1e9))
    for i in range(iters):
        (v0, f0), (v1, f1) = pts[-2], pts[-1]
        v = v1 + (f_target_hz - f1) * (v1 - v0) / (f1 - f0)
        v = min(max(v, 0.2), 1.0)
        r = spice.run(deck(corner, band, [v], settle, 6), folder / f"it{i}", need=need(1))
        pts.append((v, r["f_0"] * 1e9))
    return pts[-1][0]


def cvctrl_deck(corner: spice.Corner, band: int = 8, t_hold_ns: float = 3.5,
                t_ramp_ns: float = 3.0, v0: float = 0.30, v1: float = 0.90) -> str:
    """The ring running, vctrl held at V0 and then ramped to V1: the current into vctrl over the
    ramp is the capacitance the analog varactors' source/drain put on the control node (at the
    ramp's rate, i.e. above the gate-feed corner of ~3 MHz: the loop's band)."""
    t0 = T_EN_NS + t_hold_ns
    d = deck(corner, band, [v0], t_hold_ns, 1)
    d = d.replace("vctl vctrl 0 0.6",
                  f"vctl vctrl 0 pwl(0 {v0} {t0:.3f}n {v0} {t0 + t_ramp_ns:.3f}n {v1})")
    i = d.index(".control")
    ctl = [".control", "save v(t0p) v(t0n) i(vctl)",
           f"tran {T_STEP_PS}p {t0 + t_ramp_ns:.3f}n 0 {T_STEP_PS}p",
           "wrdata cv.dat v(t0p) v(t0n) i(vctl)", "echo \"RESULT done 1\"", ".endc", ".end"]
    return d[:i] + "\n".join(ctl) + "\n"


def cvctrl(corner: spice.Corner, folder: Path, band: int = 8) -> list[tuple[float, float]]:
    """(vctrl, C in fF) over the ramp, each averaged over whole oscillation periods."""
    import numpy as np
    t_hold, t_ramp, v0, v1 = 3.5, 3.0, 0.30, 0.90
    spice.run(cvctrl_deck(corner, band, t_hold, t_ramp, v0, v1), folder, need=["done"])
    raw = np.loadtxt(folder / "cv.dat")
    t, d0, i = raw[:, 0], raw[:, 1] - raw[:, 3], raw[:, 5]
    z = np.where((d0[:-1] < 0) & (d0[1:] >= 0))[0]
    tz = t[z] - d0[z] * (t[z + 1] - t[z]) / (d0[z + 1] - d0[z])
    t0 = (T_EN_NS + t_hold) * 1e-9
    slope = (v1 - v0) / (t_ramp * 1e-9)
    tz = tz[tz > t0 + 0.1e-9]
    out = []
    for a, b in zip(tz[:-4:4], tz[4::4]):
        m = (t >= a) & (t <= b)
        iavg = np.trapezoid(i[m], t[m]) / (b - a)
        v = v0 + slope * ((a + b) / 2 - t0)
        out.append((v, abs(iavg) / slope * 1e15))
    return out


def span(fs: dict[float, float]) -> tuple[float, float]:
    """A band's frequency span over the loop's window (the points inside 0.35-0.85 V)."""
    inside = [f for v, f in fs.items() if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
    return min(inside), max(inside)


def main() -> int:
    corner = spice.corner_from_env()
    base = spice.work_dir("osc")
    base.mkdir(parents=True, exist_ok=True)
    settle = SETTLE_NS.get(corner.name, T_SETTLE_NS)
    jobs = {f"band{b:02d}": (deck(corner, b, VCTRLS, settle), need(len(VCTRLS))) for b in BANDS}
    t0 = time.time()
    c0 = os.times()
    try:
        res = spice.run_many(jobs, base)
    except spice.SimError as exc:
        print(f"osc: simulation failed: {exc}", file=sys.stderr)
        return 1
    c1 = os.times()
    cpu_s = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    try:
        from ring_sizing import predict_ghz
    except Exception as exc:  # a missing table is a failure, not a pass
        print(f"osc: sizing script failed: {exc}", file=sys.stderr)
        return 1

    f = {b: {v: res[f"band{b:02d}"][f"f_{k}"] for k, v in enumerate(VCTRLS)} for b in BANDS}
    rows, errs = [], []
    for b in BANDS:
        for k, v in enumerate(VCTRLS):
            p = predict_ghz(b, v, corner.name)
            r = res[f"band{b:02d}"]
            rows.append([b, v, f"{f[b][v]:.5f}", f"{p:.5f}", f"{r[f'lag_{k}']:.1f}",
                         f"{r[f'vpp_{k}']:.3f}", f"{r[f'vcm_{k}']:.3f}", f"{r[f'idd_{k}']:.3f}",
                         f"{r[f'idb_{k}']:.3f}"])
            errs.append(abs(p - f[b][v]) / f[b][v] * 100)
    with open(base / "osc.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["band", "vctrl", "f_ghz", "predicted", "lag_deg", "vpp_v", "vcm_v",
                     "ring_ma", "buf_ma"])
        wr.writerows(rows)

    overlaps = []
    for b in BANDS[:-1]:
        lo0, hi0 = span(f[b])
        lo1, hi1 = span(f[b + 1])
        ov = min(hi0, hi1) - max(lo0, lo1)
        overlaps.append(100 * ov / min(hi0 - lo0, hi1 - lo1))
    kv = []
    vin = [v for v in VCTRLS if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
    for b in BANDS:
        for v0, v1 in zip(vin, vin[1:]):
            kv.append((f[b][v1] - f[b][v0]) / (v1 - v0) * 1e3)
    lags = [res[f"band{b:02d}"][f"lag_{k}"] for b in BANDS for k in range(len(VCTRLS))]
    forward = all(45 < lg < 135 for lg in lags)
    idd = [res[f"band{b:02d}"][f"idd_{k}"] for b in BANDS for k in range(len(VCTRLS))]
    print(f"# osc {corner.name}: {len(jobs)} decks, {len(jobs) * len(VCTRLS)} points, "
          f"wall {time.time() - t0:.0f} s, ngspice CPU {cpu_s:.0f} s "
          f"({cpu_s / len(jobs):.1f} s a deck); ring supply {min(idd):.2f}-{max(idd):.2f} mA; "
          f"lag {min(lags):.0f}-{max(lags):.0f} deg")
    spice.emit("f_low_ghz", f[BANDS[0]][0.35])
    spice.emit("f_high_ghz", f[BANDS[-1]][0.85])
    spice.emit("overlap_min_pct", min(overlaps))
    spice.emit("sizing_err_pct", max(errs))
    spice.emit("kvco_min_mhz_per_v", min(kv))
    spice.emit("kvco_max_mhz_per_v", max(kv))
    spice.emit("direction", 1 if forward else 0)
    # designer's figure (not a row): vctrl's capacitance; the ring's supply (cells, ring_start and
    # the twelve tap dummies' 0.06 mA bias dividers) is printed above
    try:
        cv = cvctrl(corner, base / "cvctrl")
    except spice.SimError as exc:
        print(f"osc: vctrl capacitance run failed: {exc}", file=sys.stderr)
        return 1
    print("# C on vctrl (16 analog varactors' source/drain, band 8): " +
          ", ".join(f"{v:.2f} V {c:.0f} fF" for v, c in cv[::3]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
