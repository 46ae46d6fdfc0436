"""Lock bench: the loop reaches and holds lock at one corner"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "sizing"))
import loop  # noqa: E402
import model_decks as md  # noqa: E402
import spice  # noqa: E402
from ring_sizing import predict_ghz  # noqa: E402

F_TARGET = 6.4e9
TUNE_VCTRL = [0.45, 0.60, 0.75]
SETTLE_CYCLES = 150         # reference cycles of the settling run
SETTLE_STEP_PS = 20.0       # its largest time step
SETTLE_PHASE_PS = 100.0     # the reference's lead at the start of the settling run
SHORT_CYCLES = 10            # transistor cycles after the release


def progress(text: str) -> None:
    print(f"# lock: {text}", flush=True)


def tuning(corner: spice.Corner, base: Path) -> dict[int, dict[float, float]]:
    """Frequency of the bands near 6.4 GHz at TUNE_VCTRL, from the model bench's ring sweeps."""
    near = min(range(16), key=lambda b: abs(predict_ghz(b, 0.60, corner.name) * 1e9 - F_TARGET))
    bands = list(range(max(near - 1, 0), min(near + 1, 15) + 1))
    jobs = {f"sweep_{int(v * 1000)}": (md.sweep_deck(corner, bands, v), ["done"]) for v in TUNE_VCTRL}
    spice.run_many(jobs, base, workers=len(jobs))
    t0, slot, _ = md.sweep_timing(corner, len(bands))
    out: dict[int, dict[float, float]] = {}
    for v in TUNE_VCTRL:
        waves = md.read_waves(base / f"sweep_{int(v * 1000)}" / "sweep.dat")
        for band, (f, _lag) in md.sweep_frequencies(waves, bands, t0, slot).items():
            out.setdefault(band, {})[v] = f
    return out


def pick_band(curves: dict[int, dict[float, float]]) -> int:
    """The band whose frequency at vmid lies nearest 6.4 GHz, inside 6.24-6.56 GHz."""
    band = min(curves, key=lambda b: abs(curves[b][0.60] - F_TARGET))
    if not md.F_LOW <= curves[band][0.60] <= md.F_HIGH:
        raise spice.SimError(f"no band puts vmid inside 6.24-6.56 GHz (nearest: band {band}, "
                             f"{curves[band][0.60] / 1e9:.3f} GHz)")
    return band


def settle_deck(corner: spice.Corner, curve: dict[float, float], div_delay: float) -> str:
    """Transistor PFD, pump, filter, bias and window around an oscillator and divider fitted at the
    corner: the divided phase integrates f(vctrl)/N, less the divider's delay.
    vctrl starts at vmid (where the band search leaves it) with the reference SETTLE_PHASE_PS ahead."""
    tref = 1 / loop.FREF_HZ
    t0 = 1e-9
    tstop = t0 + (SETTLE_CYCLES + 0.5) * tref
    v = sorted(curve)
    f = [curve[x] / loop.N_DIV for x in v]
    slope_lo = (f[1] - f[0]) / (v[1] - v[0])
    slope_hi = (f[2] - f[1]) / (v[2] - v[1])
    fv = (f"({f[1]:.6g} + (v(vctrl) < {v[1]} ? {slope_lo:.6g}*(v(vctrl)-{v[1]}) "
          f": {slope_hi:.6g}*(v(vctrl)-{v[1]})))")
    edge = loop.T_EDGE_REF * loop.FREF_HZ
    phase0 = 1 - (t0 + SETTLE_PHASE_PS * 1e-12) * loop.FREF_HZ % 1
    return f"""* lock bench: settling run with the oscillator and divider fitted at {corner.name}
{spice.header(corner)}{spice.blocks(stdcells=True)}
.options method=trap
* force
vdd vdd 0 {{vdd}}
vhold hold 0 0
{loop.ref_source(loop.FREF_HZ, t0)}* oscillator over N: divided cycles on 1 F
bph 0 ph i = {fv}
cph ph 0 1
* the divider's delay taken off the phase at the present frequency
bpd pd 0 v = v(ph) - {div_delay:.4g}*{fv}
bx x 0 v = v(pd) - floor(v(pd)) - (v(pd) - floor(v(pd)) > 0.75 ? 1 : 0)
bdiv divs 0 v = {{vdd}}*max(0, min(1, min((v(x) + {edge / 2:.6g})/{edge:.6g}, ({0.5 + edge / 2:.6g} - v(x))/{edge:.6g})))
rdiv divs div_clk {loop.R_REF}
* DUT
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vctrl vmid vbn vdd 0 cp
xlpf vctrl 0 lpf
xwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd 0 vwin
.ic v(vctrl)=0.6 v(xlpf.nz)=0.6 v(ph)={phase0:.6g}
.control
tran {SETTLE_STEP_PS / 4:.3g}p {tstop:.6g} 0 {SETTLE_STEP_PS:.3g}p
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_clk) v(div_clk) v(vctrl)
echo "RESULT done 1"
.endc
.end
"""


def short_figures(data: Path, vdd: float, held: dict[str, float]) -> dict[str, float]:
    """Of the ten transistor cycles after the release: divided edges against reference edges, the
    phase error at the first and last reference edge, and vctrl's move."""
    arr = np.loadtxt(data, skiprows=1)
    t, ref, div, vctrl = arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3]
    t_rel = held["t_release"]
    t_ref = loop.rising_edges(t, ref, vdd / 2)
    t_div = loop.rising_edges(t, div, vdd / 2)
    t_ref, t_div = t_ref[t_ref > t_rel], t_div[t_div > t_rel]
    if len(t_ref) < SHORT_CYCLES - 1:
        raise spice.SimError(f"{data}: {len(t_ref)} reference edges after the release")
    n = min(len(t_ref), len(t_div))
    err = (t_div[:n] - t_ref[:n]) * 1e12
    v_rel = float(np.interp(t_rel, t, vctrl))
    return {"ref_edges": float(len(t_ref)), "div_edges": float(len(t_div)),
            "err_first_ps": float(err[0]), "err_last_ps": float(err[-1]),
            "vctrl_move_mv": (float(vctrl[-1]) - v_rel) * 1e3}


def main() -> int:
    corner = spice.corner_from_env()
    work = spice.work_dir("lock")

    progress(f"corner {corner.name}: ring sweeps at {TUNE_VCTRL} V and the divider's delay")
    curves = tuning(corner, work / "tune")
    band = pick_band(curves)
    curve = curves[band]
    kvco = (curve[0.75] - curve[0.45]) / 0.30
    spice.emit("band", band)
    spice.emit("f_vmid_ghz", curve[0.60] / 1e9)
    spice.emit("kvco_mhz_per_v", kvco / 1e6)
    t = curve[0.60]
    w0 = md.read_waves(work / "tune" / "sweep_600" / "sweep.dat")
    vt = w0["v(t0p)"][w0["time"] > w0["time"][-1] - 1e-9]
    spice.run(md.div_deck(corner, t, float(vt.mean()), float(0.5 * (vt.max() - vt.min()))),
              work / "divider", need=["done"])
    div_delay = md.divider_delay(md.read_waves(work / "divider" / "div.dat"), corner.vdd)
    spice.emit("divider_delay_ps", div_delay * 1e12)

    progress(f"settling run: band {band}, {SETTLE_CYCLES} reference cycles from vmid, "
             f"the reference {SETTLE_PHASE_PS:.0f} ps ahead")
    spice.run(settle_deck(corner, curve, div_delay), work / "settle", need=["done"])
    settled = loop.judge_lock(work / "settle" / "loop.dat", corner.vdd, 1 / loop.FREF_HZ)
    spice.emit("settle_locked", settled["locked"])
    spice.emit("settle_phase_err_ps", settled["phase_err_ps"])
    spice.emit("settle_spread_ps", settled["phase_spread_ps"])
    spice.emit("settle_time_ns", settled["lock_time_ns"])

    progress(f"transistor loop: held start in band {band}, then {SHORT_CYCLES} reference cycles "
             f"after a {loop.PHASE_STEP_PS:.0f} ps step")
    held = loop.hold_run(corner, band, set(), work / "transistor")
    loop.stepped_run(corner, band, set(), work / "transistor", held, SHORT_CYCLES)
    short = short_figures(work / "transistor" / "run" / "loop.dat", corner.vdd, held)
    right_count = short["div_edges"] == short["ref_edges"]
    right_sign = short["vctrl_move_mv"] > 0 and abs(short["err_last_ps"]) < abs(short["err_first_ps"])
    spice.emit("fref_mhz", held["fref_hz"] / 1e6)
    spice.emit("short_ref_edges", short["ref_edges"])
    spice.emit("short_div_edges", short["div_edges"])
    spice.emit("short_err_first_ps", short["err_first_ps"])
    spice.emit("short_err_last_ps", short["err_last_ps"])
    spice.emit("short_vctrl_move_mv", short["vctrl_move_mv"])

    spice.emit("locked", 1.0 if settled["locked"] and right_count and right_sign else 0.0)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print(f"lock bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
