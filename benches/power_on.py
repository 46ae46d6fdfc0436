"""Power-on bench"""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
# Import the model package first, because benches/model.py hides it once benches leads the path.
from model.lock import rtl_parameters  # noqa: E402

sys.path.insert(0, str(HERE))
import pump  # noqa: E402
import spice  # noqa: E402

FREF_HZ = 200e6
CLK_Q_RATIO = 4                 # reference cycles a clk_q cycle
SEARCH_STEPS = 4                # coarse counts of the band search, one a band bit
T_RAMP = 200e-9
VCTRL_EDGES = (0.2917, 0.7083)  # the window's thresholds, fractions of vdd
R_SOURCE = 1e3                  # the bench's source on vctrl
R_FEED, C_FEED = 625, 5.6e-12   # sixteen varactor gate feeds in phase

# Fix the run by count: the trim slews 5-25 mV/us on the first-stage tail of today's pump, and
# from power-on it needs up to 70 us at ss_cold, so it gets 150 us, and each edge 50 us.
T_STEP = 20e-9
T_POWER = 150e-6
T_EDGE = 50e-6
T_PIECE = 25e-6                 # progress lines
T_SLEW = 10e-9                  # vctrl step's edge

VVAR_TOL = 10e-3
MATCH_TOL = 0.5e-2
VVAR_HOLD = 10e-6               # vvar must stay within half its tolerance over this before the step
MATCH_HOLD = 5e-6               # the match must stay within its tolerance over this before a step


# the pump with an ammeter in every leg

def cp_legs(netlist: str) -> str:
    """The pump subcircuit as cp_split, with a 0 V source also in the dump leg of the UP and of the
    DN steering switch, so that each source's whole current is the sum of its two legs."""
    body = pump.cp_split(netlist)
    for device, leg in (("xsud", "dump_up"), ("xsdd", "dump_dn")):
        body, n = re.subn(rf"(?m)^({device}\s+)dump(\s)", rf"\g<1>{leg}\2", body)
        if n != 1:
            raise spice.SimError(f"the pump has no steering switch {device} on the dump")
    extra = "vdump_up dump dump_up 0\nvdump_dn dump dump_dn 0\n"
    return re.sub(r"(?m)^\.ends cp_split\b.*$", extra + ".ends cp_split", body)


# The pump's instance, its ports as ip/cp.sp has them.
CP_INSTANCE = "xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp_split"
LEGS = ["v.xcp.vleg_up", "v.xcp.vdump_up", "v.xcp.vleg_dn", "v.xcp.vdump_dn"]


# the sequencer's times from the RTL

def fine_count_start_s(top: dict[str, int], counter: dict[str, int], fref: float = FREF_HZ) -> float:
    """From the release of reset to the first divided edge that the band search's fine count takes.

    In clk_q cycles: 2 for the reset synchroniser, BIAS_WAIT and RING_WAIT in seq, 1 in S_DIR
    (search_start), 1 in band_search (win_start) and 1 in freq_count (start), then four coarse
    counts of GAP_CYCLES + SHORT_CYCLES + 2 (done, then win_start again) and the fine count's own
    GAP_CYCLES. The snapshot then holds the divided count of 3 cycles before (two synchroniser
    flops and bin_s), so those come off."""
    cycles = (2 + top["BIAS_WAIT"] + top["RING_WAIT"] + 3
              + SEARCH_STEPS * (counter["GAP_CYCLES"] + counter["SHORT_CYCLES"] + 2)
              + counter["GAP_CYCLES"] - 3)
    return cycles * CLK_Q_RATIO / fref


def lock_window_s(counter: dict[str, int], fref: float = FREF_HZ) -> float:
    """From a closing to lock declared on the first lock window, in clk_q cycles: cp_hold falls
    with track_en rising, lock_det starts its window 1 cycle later, freq_count 1 after that, waits
    GAP_CYCLES and counts LONG_CYCLES, and lock_det registers lock 1 cycle after done."""
    cycles = 3 + counter["GAP_CYCLES"] + counter["LONG_CYCLES"]
    return cycles * CLK_Q_RATIO / fref


# measurements

def settle_time(t: np.ndarray, x: np.ndarray, target: float, tol: float, t_from: float, t_to: float,
                hold: float, what: str) -> float:
    """Time from T_FROM after which X stays within TOL of TARGET up to T_TO. X must be inside for at
    least HOLD before T_TO, else the run ended before X settled and SimError is raised."""
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 10 or t[sel][0] > t_from + 1e-3 * (t_to - t_from) or t[sel][-1] < t_to - 1e-3 * (t_to - t_from):
        raise spice.SimError(f"{what}: the waveform does not cover {t_from * 1e6:.3f}-{t_to * 1e6:.3f} us")
    ts, err = t[sel], np.abs(x[sel] - target)
    if not np.all(np.isfinite(ts)):
        raise spice.SimError(f"{what}: garbled time points")
    out = ~(err <= tol)
    if not out.any():
        return 0.0
    last = np.nonzero(out)[0][-1]
    if last == len(ts) - 1:
        raise spice.SimError(f"{what}: not within {tol:g} of {target:g} by {t_to * 1e6:.2f} us, the end of "
                             f"its part of the run (off by {err[-1]:.4g} there)")

    # interpolate the last crossing into the band
    a, b = err[last], err[last + 1]
    frac = 1.0 if not np.isfinite(a) else (a - tol) / (a - b)
    t_in = ts[last] + frac * (ts[last + 1] - ts[last])
    if t_to - t_in < hold:
        raise spice.SimError(f"{what}: within {tol:g} only from {t_in * 1e6:.2f} us, less than "
                             f"{hold * 1e6:g} us before {t_to * 1e6:.2f} us, the end of its part of the run")
    return float(t_in - t_from)


def final_value(t: np.ndarray, x: np.ndarray, t_to: float, hold: float, tol: float, what: str) -> float:
    """X's mean over HOLD before T_TO; X must move less than half of TOL over that time."""
    sel = (t >= t_to - hold) & (t <= t_to)
    if sel.sum() < 10:
        raise spice.SimError(f"{what}: too few points in the {hold * 1e6:g} us before {t_to * 1e6:.2f} us")
    span = float(np.ptp(x[sel]))
    if not span <= tol / 2:
        raise spice.SimError(f"{what}: still moves {span * 1e3:.2f} mV over the {hold * 1e6:g} us before "
                             f"{t_to * 1e6:.2f} us, more than half of {tol * 1e3:g} mV")
    return float(x[sel].mean())


def match(i_up: np.ndarray, i_dn: np.ndarray) -> np.ndarray:
    """Iup/Idn - 1, infinite where DN carries nothing yet."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(i_dn > 0, i_up / np.where(i_dn > 0, i_dn, 1) - 1, np.inf)


def figures(path: Path, vdd: float) -> dict[str, float]:
    """Settling times of one power-on run's waveform file (time, vvar, vctrl and the four legs)."""
    arr = pump.read_wave(path, 6)
    t, vvar = arr[:, 0], arr[:, 1]
    i_up = -(arr[:, 3] + arr[:, 4])
    i_dn = arr[:, 5] + arr[:, 6]
    m = match(i_up, i_dn)
    t_lo, t_hi, t_end = T_POWER, T_POWER + T_EDGE, T_POWER + 2 * T_EDGE
    if t[-1] < t_end * (1 - 1e-6):
        raise spice.SimError(f"{path}: the run ends at {t[-1] * 1e6:.2f} us, before {t_end * 1e6:.2f} us")

    vvar_end = final_value(t, vvar, t_lo, VVAR_HOLD, VVAR_TOL, "vvar")
    out = {"vvar_final_v": vvar_end,
           "vvar_settle_us": 1e6 * settle_time(t, vvar, vvar_end, VVAR_TOL, 0.0, t_lo, VVAR_HOLD, "vvar"),
           "trim_settle_us": 1e6 * settle_time(t, m, 0.0, MATCH_TOL, 0.0, t_lo, MATCH_HOLD, "pump match from power-on"),
           "trim_low_us": 1e6 * settle_time(t, m, 0.0, MATCH_TOL, t_lo, t_hi, MATCH_HOLD, "pump match after the step to the low edge"),
           "trim_high_us": 1e6 * settle_time(t, m, 0.0, MATCH_TOL, t_hi, t_end, MATCH_HOLD, "pump match after the step to the high edge")}
    for name, when in (("mid", t_lo), ("low", t_hi), ("high", t_end)):
        k = np.searchsorted(t, when) - 1
        out[f"match_{name}_pct"] = float(100 * m[k])
        out[f"idn_{name}_ua"] = float(1e6 * i_dn[k])
        out[f"vctrl_{name}_v"] = float(arr[k, 2])
    out["match_worst_pct"] = float(100 * np.nanmax(np.abs(m[(t > t_lo) & np.isfinite(m)])))
    out["trim_step_us"] = max(out["trim_low_us"], out["trim_high_us"])
    return out


# deck

def deck(corner: spice.Corner, netlist: str) -> str:
    vdd = corner.vdd
    mid, low, high = 0.5 * vdd, VCTRL_EDGES[0] * vdd, VCTRL_EDGES[1] * vdd
    t_lo, t_hi, t_end = T_POWER, T_POWER + T_EDGE, T_POWER + 2 * T_EDGE
    pieces = round(t_end / T_PIECE)
    saves = "v(vvar) v(vctrl) " + " ".join(f"i({leg})" for leg in LEGS)
    return f"""* power-on bench, corner {corner.name}
{spice.header(corner)}{spice.blocks()}
{cp_legs(netlist)}
.options method=trap klu
* supply ramp and the PFD's idle levels
vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {vdd})
vup up 0 0
vupb upb vdd 0
vdn dn 0 0
vdnb dnb vdd 0
vhold hold 0 0
* vctrl at vmid, then at the window's low and high edges, through the bench's source
vset set 0 pwl(0 0 {T_RAMP:.6g} {mid:.6g} {t_lo:.6g} {mid:.6g} {t_lo + T_SLEW:.6g} {low:.6g} {t_hi:.6g} {low:.6g} {t_hi + T_SLEW:.6g} {high:.6g})
rset set vctrl {R_SOURCE:g}
xlpf vctrl 0 lpf
* bias with the varactor feeds on vvar
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
rfeed vvar feed {R_FEED}
cfeed feed 0 {C_FEED:.3g}
{CP_INSTANCE}
.control
save {saves}
let piece = 1
stop when time > {T_PIECE:.6g}
tran {T_STEP:.3g} {t_end:.6g} 0 {T_STEP:.3g} uic
while piece < {pieces}
  let n = length(time) - 1
  let tus = time[n] * 1e6
  let vv = v(vvar)[n]
  let iup = -(i({LEGS[0]})[n] + i({LEGS[1]})[n])
  let idn = i({LEGS[2]})[n] + i({LEGS[3]})[n]
  let mpct = 100 * (iup / idn - 1)
  let vc = v(vctrl)[n]
  echo "power_on: $&tus us, vvar $&vv V, vctrl $&vc V, match $&mpct %"
  let piece = piece + 1
  let tnext = piece * {T_PIECE:.6g}
  delete all
  if piece < {pieces}
    stop when time > $&tnext
  end
  resume
end
echo "RESULT pieces $&piece"
set wr_singlescale
set wr_vecnames
wrdata power_on.dat {saves}
.endc
.end
"""


def main() -> int:
    corner = spice.corner_from_env()
    work = spice.work_dir("power_on")
    c0 = os.times()
    start = time.time()
    top, counter = rtl_parameters("pll_logic"), rtl_parameters("freq_count")
    fine_start, window = fine_count_start_s(top, counter), lock_window_s(counter)
    print(f"power_on: corner {corner.name}, {corner.vdd} V, {corner.temp} C: bias and pump from a "
          f"{T_RAMP * 1e9:.0f} ns supply ramp, vctrl at vmid, then at {VCTRL_EDGES[0]} vdd from "
          f"{T_POWER * 1e6:g} us and at {VCTRL_EDGES[1]} vdd from {(T_POWER + T_EDGE) * 1e6:g} us, "
          f"{T_STEP * 1e9:g} ns step", flush=True)
    print(f"power_on: from the RTL, fine count from reset {fine_start * 1e6:.3f} us (BIAS_WAIT "
          f"{top['BIAS_WAIT']}), closing to lock {window * 1e6:.3f} us at fref {FREF_HZ / 1e6:g} MHz", flush=True)

    pieces = round((T_POWER + 2 * T_EDGE) / T_PIECE)
    spice.run(deck(corner, pump.netlist_text()), work, need=["pieces"], stops=pieces - 1, echo="power_on:")
    fig = figures(work / "power_on.dat", corner.vdd)
    print(f"power_on: vvar {fig['vvar_final_v']:.4f} V, within {VVAR_TOL * 1e3:g} mV at "
          f"{fig['vvar_settle_us']:.3f} us", flush=True)
    print(f"power_on: pump within {MATCH_TOL * 100:g} % at {fig['trim_settle_us']:.2f} us from power-on "
          f"({fig['match_mid_pct']:+.3f} % at vmid, Idn {fig['idn_mid_ua']:.1f} uA)", flush=True)
    for edge in ("low", "high"):
        print(f"power_on: vctrl to {fig[f'vctrl_{edge}_v']:.4f} V, within {MATCH_TOL * 100:g} % again after "
              f"{fig[f'trim_{edge}_us']:.2f} us ({fig[f'match_{edge}_pct']:+.3f} % at the end)", flush=True)
    print(f"power_on: worst match after a step {fig['match_worst_pct']:.1f} %", flush=True)

    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    print(f"power_on: ngspice CPU {cpu:.0f} s, wall {time.time() - start:.0f} s", flush=True)
    spice.emit("vvar_settle_us", fig["vvar_settle_us"])
    spice.emit("trim_settle_us", fig["trim_settle_us"])
    spice.emit("trim_step_us", fig["trim_step_us"])
    spice.emit("vvar_margin_us", fine_start * 1e6 - fig["vvar_settle_us"])
    spice.emit("trim_margin_us", window * 1e6 - fig["trim_step_us"])
    spice.emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print(f"power_on bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
